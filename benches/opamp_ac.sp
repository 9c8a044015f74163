Op-amp open loop and loop gain

vsup vdd 0 {vdd}
vsup_open vdd_open 0 {vdd}
vref vref 0 0.6

* bias
* The fourth reference output drives a spare op-amp, so each bias block sees its usual load.
xbias1 ib_open ib_low ib3_1 ib4_1 ok1 vdd 0 bias
xbias2 ib_high ib_spare ib3_2 ib4_2 ok2 vdd 0 bias
xspare vref out_spare out_spare ib_spare vdd 0 opamp

* open loop, closed at DC only
* out_open less vref is also the input offset, because the choke makes a follower at DC.
xopen vref in_open out_open ib_open vdd_open 0 opamp
lopen out_open in_open 1e9
copen in_open drive 1
vdrive drive vref dc 0 ac 1
cload_open out_open vref 1.5p

* loop gain at beta 0.33, broken at the inverting input
xlow vref in_low out_low ib_low vdd 0 opamp
cf_low out_low sum_low 1p
cs_low sum_low vref 2p
cload_low out_low vref 1p
ldc_low out_low sum_low 1e9
vinj_low in_low sum_low dc 0 ac 1
iinj_low 0 sum_low dc 0 ac 0

* loop gain at beta 0.8
xhigh vref in_high out_high ib_high vdd 0 opamp
cf_high out_high sum_high 1p
cs_high sum_high vref 0.25p
cload_high out_high vref 1.5p
ldc_high out_high sum_high 1e9
vinj_high in_high sum_high dc 0 ac 1
iinj_high 0 sum_high dc 0 ac 0

.control
* operating point
op
let idd_ma = -i(vsup_open)*1e3
let offset_mv = (v(out_open) - 0.6)*1e3
print idd_ma offset_mv

* open-loop gain with the voltage injection
echo "opamp_ac: open loop and voltage injection"
ac dec 40 1k 5g
let gain_db = vdb(out_open)
let gain_deg = 180/pi*cph(v(out_open))
meas ac dc_gain_db find gain_db at=1k
meas ac fu_hz when gain_db=0 fall=1
meas ac phase_fu_deg find gain_deg when gain_db=0 fall=1
let fu_mhz = fu_hz/1e6
* The output starts at +180 degrees, because the drive is at the inverting input.
let open_pm_deg = phase_fu_deg
print dc_gain_db fu_mhz open_pm_deg
set voltage_plot = $curplot

* current injection
echo "opamp_ac: current injection"
alter @vinj_low[acmag] = 0
alter @vinj_high[acmag] = 0
alter @iinj_low[acmag] = 1
alter @iinj_high[acmag] = 1
ac dec 40 1k 5g

* return ratio by Tian's double injection
foreach case low high
  let i1 = -{$voltage_plot}.i(vinj_{$case})
  let vb1 = {$voltage_plot}.v(in_{$case})
  let va1 = {$voltage_plot}.v(sum_{$case})
  let i2 = -i(vinj_{$case})
  let vb2 = v(in_{$case})
  let za = vb2/(i1*vb2 + vb1*(1 - i2))
  let ratio = -(va1 + za*i1)/(za*i1 + vb1)
  let ratio_db = db(ratio)
  let ratio_deg = 180/pi*cph(ratio)
  meas ac fc_{$case}_hz when ratio_db=0 fall=1
  meas ac phase_{$case} find ratio_deg when ratio_db=0 fall=1
  let crossover_{$case}_mhz = fc_{$case}_hz/1e6
  let pm_{$case}_deg = 180 + phase_{$case}
  print crossover_{$case}_mhz pm_{$case}_deg
end

* input capacitance seen by the feedback network
let input_cap = abs(i1/vb1)/(2*pi*frequency)
meas ac input_cap_1mhz find input_cap at=1e6
let input_pf = input_cap_1mhz*1e12
print input_pf
.endc
.end
