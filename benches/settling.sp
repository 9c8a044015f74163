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
* 10 MHz with 1 ns edges through 100 Ohm; phase 1 is the high half.
vclk_source clk_in 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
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

* clear, released in phase 1 at 0.27 us
* The steps fall in the middle of the first phase 2 after it and four periods later.
.param step1 = 327.5n
.param step2 = 727.5n
vclr_source clr_in 0 pwl(0 {vdd} 0.27u {vdd} 0.2705u 0)
rclr clr_in clr 100
vclrb_source clrb_in 0 pwl(0 0 0.27u 0 0.2705u {vdd})
rclrb clrb_in clrb 100

* divider taps
* Each tap follows vref through 1 Ohm and steps in the middle of a phase 2, so
* every phase after the step ends on a flat final value and the reference's own
* recovery stays common to tap and op-amps. The small step comes first, then the
* large one of each channel (the tap of a 1.056 V rail on the upper string for
* the overvoltage core, whose OA1 then heads for 1.1 V). The second run is the
* same without the steps, and the measurement subtracts it, so the clock's own
* disturbance drops out.
.param steps = 1
vstep step 0 pwl(0 0 {step1} 0 {step1 + 1n} {0.05 * steps} {step2} {0.05 * steps} {step2 + 1n} {-0.15 * steps})
etap tap_in 0 vol = {v(vref) + v(step)}
rtap tap_in vin 1
vstep_ov step_ov 0 pwl(0 0 {step1} 0 {step1 + 1n} {-0.05 * steps} {step2} {-0.05 * steps} {step2 + 1n} {-0.12 * steps})
etap_ov tap_ov_in 0 vol = {v(vref) + v(step_ov)}
rtap_ov tap_ov_in vin_ov 1

* core and bias
xbias ib1 ib2 ib3 ib4 bias_ok vdd 0 bias
xcore vin out2 vref ib1 ib2 p1 p1b p2 p2b p1e p1eb p2e p2eb
+ p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb fast fastb slow slowb clr clrb vdd 0 biquad_core

* OA2's next stage, as in the monitor
xstrongarm out2 vref fire outp outn vdd 0 strongarm
xlatch outp outn below below_b vdd 0 sr_latch
cwire_v3 out2 0 10f

* overvoltage channel
* The second core shares the phases as in the monitor.
xcore_ov vin_ov out2_ov vref ib3 ib4 p1 p1b p2 p2b p1e p1eb p2e p2eb
+ p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb fast fastb slow slowb clr clrb vdd 0 biquad_core
xstrongarm_ov vref out2_ov fire outp_ov outn_ov vdd 0 strongarm
xlatch_ov outp_ov outn_ov above above_b vdd 0 sr_latch
cwire_v3_ov out2_ov 0 10f

.control
save vref p1 p2 p1e p2e xcore.out1 out2 xcore_ov.out1 out2_ov
set wr_singlescale
set wr_vecnames
tran 20p 1.13u 0 50p
wrdata settling_step.dat v(xcore.out1) v(out2) v(xcore_ov.out1) v(out2_ov) v(vref) v(p1) v(p2) v(p1e) v(p2e)
alterparam steps = 0
reset
tran 20p 1.13u 0 50p
wrdata settling_flat.dat v(xcore.out1) v(out2) v(xcore_ov.out1) v(out2_ov) v(vref) v(p1) v(p2) v(p1e) v(p2e)
echo "settling: runs with and without the steps written to settling_step.dat and settling_flat.dat"
.endc
.end
