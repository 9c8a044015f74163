Bias start-up on fast and slow ramps and after a supply dip

* supplies
* Three copies of the bias with the four op-amps of both channels as its load, each on
* its own supply:
* a 100 ns ramp, a 1 ms ramp, and a dip from the corner's supply to 1.0 V for 5 us
* that starts 20 us after a 10 us ramp.
vfast fast_in 0 pwl(0 0 0.1u {vdd})
rfast fast_in vdd_fast 1
vslow slow_in 0 pwl(0 0 1m {vdd})
rslow slow_in vdd_slow 1
vdip dip_in 0 pwl(0 0 10u {vdd} 30u {vdd} 30.1u 1.0 35.1u 1.0 35.2u {vdd})
rdip dip_in vdd_dip 1

vref vref 0 0.6

* bias and op-amp loads, one copy a supply
.subckt stress_load vdd ib1p ib2 bias_ok vref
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
.ends stress_load

xfast vdd_fast ib1p_fast ib2_fast ok_fast vref stress_load
xslow vdd_slow ib1p_slow ib2_slow ok_slow vref stress_load
xdip vdd_dip ib1p_dip ib2_dip ok_dip vref stress_load

.control
save vdd_fast vdd_slow vdd_dip ok_fast ok_slow ok_dip i(v.xfast.vprobe) i(v.xslow.vprobe) i(v.xdip.vprobe)
tran 2n 1.05m 0 20n

* Write the supplies, flags and bias currents for benches/startup_measure.py.
set wr_singlescale
set wr_vecnames
wrdata startup_stress.dat v(vdd_fast) v(ok_fast) i(v.xfast.vprobe) v(vdd_slow) v(ok_slow) i(v.xslow.vprobe) v(vdd_dip) v(ok_dip) i(v.xdip.vprobe)
echo "startup_stress: transient written to startup_stress.dat"
.endc
.end
