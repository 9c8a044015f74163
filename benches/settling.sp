Op-amp settling after each phase edge

.include ../netlist/biquad_core.spice
.include ../netlist/clock_phases.spice
.include ../netlist/phase_gate.spice

vsup vdd 0 {vdd}

* reference
vref_source vref_in 0 0.6
rref vref_in vref 200
cref vref 0 100p

* clock
* 10 MHz with 0.5 ns edges through 100 Ohm; phase 1 is the high half.
vclk_source clk_in 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_in clk 100
xphases clk p1 p1b p2 p2b p1e p1eb p2e p2eb fire vdd 0 clock_phases

* default mode
* notch_sel 00 leaves slow and fast low, so the gated phases follow the clock.
vslow slow 0 0
vslowb slowb 0 {vdd}
vfast fast 0 0
vfastb fastb 0 {vdd}
xgate p1 p1b p2 p2b p1e p1eb p2e p2eb slow slowb p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb
+ vdd 0 phase_gate

* clear, released in phase 2 at 0.27 us
vclr_source clr_in 0 pwl(0 {vdd} 0.27u {vdd} 0.2705u 0)
rclr clr_in clr 100
vclrb_source clrb_in 0 pwl(0 0 0.27u 0 0.2705u {vdd})
rclrb clrb_in clrb 100

* divider tap
* The tap sits 150 mV below vref from the start, so it is settled behind the
* divider's Thevenin resistance and anti-alias capacitor when the clear is released,
* and the filter then steps from zero to its full response.
vtap tap_in 0 0.45
rtap tap_in vin 12k
caa vin 0 8.3p

* core and bias
xbias ib1 ib2 ib3 ib4 bias_ok vdd 0 bias
xcore vin out2 vref ib1 ib2 p1 p1b p2 p2b p1e p1eb p2e p2eb
+ p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb fast fastb slow slowb clr clrb vdd 0 biquad_core

* OA2's next stage, as in the monitor
xstrongarm out2 vref fire outp outn vdd 0 strongarm
xlatch outp outn below below_b vdd 0 sr_latch
cwire_v3 out2 0 10f

* overvoltage channel
* The second core shares the phases as in the monitor. Its tap sits 120 mV below
* vref, the tap of a 1.056 V rail on the upper string, so OA1 steps from vref to
* near 1.1 V, the top of the range in which that channel's OA1 works.
vtap_ov tap_ov_in 0 0.48
rtap_ov tap_ov_in vin_ov 12k
caa_ov vin_ov 0 8.3p
xcore_ov vin_ov out2_ov vref ib3 ib4 p1 p1b p2 p2b p1e p1eb p2e p2eb
+ p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb fast fastb slow slowb clr clrb vdd 0 biquad_core
xstrongarm_ov vref out2_ov fire outp_ov outn_ov vdd 0 strongarm
xlatch_ov outp_ov outn_ov above above_b vdd 0 sr_latch
cwire_v3_ov out2_ov 0 10f

.control
save vref p1 p2 p1e p2e xcore.out1 out2 xcore_ov.out1 out2_ov
tran 20p 1.4u 0 50p

* Write the outputs and phases for benches/opamp_measure.py, which finds the largest
* step after each phase edge and its settling time.
set wr_singlescale
set wr_vecnames
wrdata settling.dat v(xcore.out1) v(out2) v(xcore_ov.out1) v(out2_ov) v(vref) v(p1) v(p2) v(p1e) v(p2e)
echo "settling: transient written to settling.dat"
.endc
.end
