Bias start-up

* supply ramp
vramp ramp 0 pwl(0 0 10u {vdd})
rsup ramp vdd 1

vref vref 0 0.6

* bias with the four op-amps of both channels as its load
xbias ib1p ib2 ib3 ib4 bias_ok vdd 0 bias
vprobe ib1p ib1 0
xoa1 vref out1 out1 ib1 vdd 0 opamp
xoa2 vref out2 out2 ib2 vdd 0 opamp
xoa3 vref out3 out3 ib3 vdd 0 opamp
xoa4 vref out4 out4 ib4 vdd 0 opamp
cload1 out1 0 1p
cload2 out2 0 1p
cload3 out3 0 1p
cload4 out4 0 1p
cok bias_ok 0 5f

.control
tran 5n 30u 0 20n

* final current and the 5% band
let ibias = -i(vprobe)
meas tran ibias_end avg ibias from=28u to=30u
let error = abs(ibias/ibias_end - 1)
meas tran t_band when error=0.05 cross=last

* The band is often reached before the ramp ends, so the figure is clipped at zero.
let ready_us = max(t_band*1e6 - 10, 0)
let half = v(vdd)[length(v(vdd))-1]/2
meas tran t_ok when v(bias_ok)=$&half rise=last
let bias_ok_us = t_ok*1e6
let ibias_ua = ibias_end*1e6
meas tran i_supply avg i(vramp) from=28u to=30u
let idd_ua = -i_supply*1e6
print ibias_ua idd_ua ready_us bias_ok_us
.endc
.end
