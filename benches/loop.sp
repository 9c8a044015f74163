Op-amp loop gain in both phase configurations

.include ../netlist/biquad_core.spice

* The core's own instance list with both summing nodes brought out, so that a loop
* can be broken at an op-amp input. A 1 GH choke closes each op-amp at DC only and
* sets the operating point that the switching would otherwise hold. OA2 drives the V3
* wire and the comparator, whose clock is held at its level in the phase under test.
.subckt loop_core vin vref in1 sum1 in2 sum2 ib1 ib2 p1 p1b p2 p2b fire vdd vss
xoa1 vref in1 out1 ib1 vdd vss opamp
xoa2 vref in2 out2 ib2 vdd vss opamp
* default mode: the segments' phases are the phases, the mode lines low
xnet vin out1 sum1 out2 sum2 vref p1 p1b p2 p2b p1 p1b p2 p2b
+ p1 p1b p2 p2b p1 p1b p2 p2b p2 p2b vss vdd vss vdd vdd vss biquad_network
xclr1 sum1 out1 vss vdd vdd vss tgate wn=2 wp=4
xclr2 sum2 out2 vss vdd vdd vss tgate wn=2 wp=4
ldc1 out1 in1 1e9
ldc2 out2 in2 1e9
xstrongarm out2 vref fire outp outn vdd vss strongarm
xlatch outp outn below below_b vdd vss sr_latch
cwire_v3 out2 vss 10f
.ends loop_core

vsup vdd 0 {vdd}

* reference
vref_source vref_in 0 0.6
rref vref_in vref 200
cref vref 0 100p

* divider tap at its Thevenin resistance and anti-alias capacitor
vtap tap_in 0 0.6
rtap tap_in vin 12k
caa vin 0 8.3p

* bias
xbias_a ib1_a ib2_a ib3_a ib4_a ok_a vdd 0 bias
xbias_b ib1_b ib2_b ib3_b ib4_b ok_b vdd 0 bias
xbias_c ib1_c ib2_c ib3_c ib4_c ok_c vdd 0 bias
xbias_d ib1_d ib2_d ib3_d ib4_d ok_d vdd 0 bias

* OA1 in phase 1 and phase 2
* fire is low in phase 1 and high in phase 2, as the clock generator sets it.
xa vin vref in_a sum_a sum2_a sum2_a ib1_a ib2_a vdd 0 0 vdd 0 vdd 0 loop_core
vinj_a in_a sum_a dc 0 ac 1
iinj_a 0 sum_a dc 0 ac 0
xb vin vref in_b sum_b sum2_b sum2_b ib1_b ib2_b 0 vdd vdd 0 vdd vdd 0 loop_core
vinj_b in_b sum_b dc 0 ac 1
iinj_b 0 sum_b dc 0 ac 0

* OA2 in phase 1 and phase 2
xc vin vref sum1_c sum1_c in_c sum_c ib1_c ib2_c vdd 0 0 vdd 0 vdd 0 loop_core
vinj_c in_c sum_c dc 0 ac 1
iinj_c 0 sum_c dc 0 ac 0
xd vin vref sum1_d sum1_d in_d sum_d ib1_d ib2_d 0 vdd vdd 0 vdd vdd 0 loop_core
vinj_d in_d sum_d dc 0 ac 1
iinj_d 0 sum_d dc 0 ac 0

.control
* Tian's double injection: voltage first, then current
* Write both runs for benches/opamp_measure.py, which forms the return ratio. Complex
* vectors go out as explicit real and imaginary columns, because wrdata would
* otherwise write both parts under one name.
set wr_singlescale
set wr_vecnames
op
ac dec 40 10k 3g
foreach case a b c d
  wrdata loop_voltage_{$case}.dat real(i(vinj_{$case})) imag(i(vinj_{$case})) real(v(in_{$case})) imag(v(in_{$case})) real(v(sum_{$case})) imag(v(sum_{$case}))
end
alter @vinj_a[acmag] = 0
alter @vinj_b[acmag] = 0
alter @vinj_c[acmag] = 0
alter @vinj_d[acmag] = 0
alter @iinj_a[acmag] = 1
alter @iinj_b[acmag] = 1
alter @iinj_c[acmag] = 1
alter @iinj_d[acmag] = 1
ac dec 40 10k 3g
foreach case a b c d
  wrdata loop_current_{$case}.dat real(i(vinj_{$case})) imag(i(vinj_{$case})) real(v(in_{$case})) imag(v(in_{$case}))
end
echo "loop: both injection runs written to loop_voltage_*.dat and loop_current_*.dat"
.endc
.end
