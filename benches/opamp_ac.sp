Op-amp open loop and loop gain

vsup vdd 0 {vdd}
vsupol vddol 0 {vdd}
vref vref 0 0.6

* bias references
xbias1 ia ib ok1 vdd 0 bias
xbias2 ic spare ok2 vdd 0 bias
xspare vref spare_out spare_out spare vdd 0 opamp

* open loop with a DC-only unity feedback
xol vref inol outol ia vddol 0 opamp
lol outol inol 1e9
col inol drive 1
vdrive drive vref dc 0 ac 1
cload_ol outol vref 1.5p

* loop gain at beta 0.33 (break at the inverting input)
xlo vref inlo outlo ib vdd 0 opamp
cf_lo outlo fblo 1p
cs_lo fblo vref 2p
cload_lo outlo vref 1p
ldc_lo outlo fblo 1e9
vinj_lo inlo fblo dc 0 ac 1
iinj_lo 0 fblo dc 0 ac 0

* loop gain at beta 0.8
xhi vref inhi outhi ic vdd 0 opamp
cf_hi outhi fbhi 1p
cs_hi fbhi vref 0.25p
cload_hi outhi vref 1.5p
ldc_hi outhi fbhi 1e9
vinj_hi inhi fbhi dc 0 ac 1
iinj_hi 0 fbhi dc 0 ac 0

.control
op
let idd_ma = -i(vsupol)*1e3
let offset_mv = (v(outol) - 0.6)*1e3
print idd_ma offset_mv

ac dec 40 1k 5g
let a_db = vdb(outol)
meas ac dc_gain_db find a_db at=1k
meas ac fu_hz when a_db=0 fall=1
let a_ph = 180/pi*cph(v(outol))
meas ac phase_fu find a_ph when a_db=0 fall=1
print dc_gain_db fu_hz phase_fu
set voltage_plot = $curplot

alter @vinj_lo[acmag] = 0
alter @vinj_hi[acmag] = 0
alter @iinj_lo[acmag] = 1
alter @iinj_hi[acmag] = 1
ac dec 40 1k 5g
set current_plot = $curplot

let i1 = -{$voltage_plot}.i(vinj_lo)
let vb1 = {$voltage_plot}.v(inlo)
let va1 = {$voltage_plot}.v(fblo)
let i2 = -i(vinj_lo)
let vb2 = v(inlo)
let za = vb2/(i1*vb2 + vb1*(1 - i2))
let t_lo = -(va1 + za*i1)/(za*i1 + vb1)
let cin_lo = abs(i1/vb1)/(2*pi*frequency)
meas ac cin_lo_ff find cin_lo at=1e6
let t_lo_db = db(t_lo)
let t_lo_ph = 180/pi*cph(t_lo)
meas ac fc_lo_hz when t_lo_db=0 fall=1
meas ac ph_lo find t_lo_ph when t_lo_db=0 fall=1
let pm_lo_deg = 180 + ph_lo
print fc_lo_hz pm_lo_deg t_lo_db[0]

let i1 = -{$voltage_plot}.i(vinj_hi)
let vb1 = {$voltage_plot}.v(inhi)
let va1 = {$voltage_plot}.v(fbhi)
let i2 = -i(vinj_hi)
let vb2 = v(inhi)
let za = vb2/(i1*vb2 + vb1*(1 - i2))
let t_hi = -(va1 + za*i1)/(za*i1 + vb1)
let t_hi_db = db(t_hi)
let t_hi_ph = 180/pi*cph(t_hi)
meas ac fc_hi_hz when t_hi_db=0 fall=1
meas ac ph_hi find t_hi_ph when t_hi_db=0 fall=1
let pm_hi_deg = 180 + ph_hi
print fc_hi_hz pm_hi_deg t_hi_db[0]

.endc
.end
