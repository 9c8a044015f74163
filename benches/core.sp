Biquad core notch

.include ../netlist/biquad_core.spice
.include ../netlist/tgate.spice
.include ../netlist/clock_phases.spice
.include ../netlist/bias.spice
.include ../netlist/strongarm.spice
.include ../netlist/sr_latch.spice
.include ../netlist/phase_gate.spice

vsup vdd 0 {vdd}

* reference
* 0.6 V from a 200 Ohm source with a 100 pF decoupling capacitor at the pin.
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

* filter clear
* por_n is released at 1.5 us, after the supply and the bias are up.
vpor por_in 0 pwl(0 0 1.5u 0 1.51u {vdd})
rpor por_in por_n 1k
xclr_inv por_n 0 0 vdd vdd clr sky130_fd_sc_hd__inv_2
xclrb_inv clr 0 0 vdd vdd clrb sky130_fd_sc_hd__inv_2

* divider tap
* The trip tap of the divider (36 of 66 units of 730 Ohm) seen from the core: 11.9 kOhm
* into the 8.3 pF anti-alias capacitor. The tap stands at 0.6818 V (rail 1.25 V), then
* 0.6545 V (rail 1.20 V) from 5 us, and carries a 27.3 mV 1 MHz sine (50 mV at the rail)
* from 7.5 us.
vtap_dc tap_dc 0 pwl(0 0.6818 5u 0.6818 5.01u 0.6545)
vtap_sine tap_in tap_dc sin(0 0.02727 1meg 7.5u)
rtap tap_in vin 11.9k
caa vin 0 8.3p

* core and bias
xbias ib1 ib2 ib3 ib4 bias_ok vdd 0 bias
xcore vin v3 vref ib1 ib2 p1 p1b p2 p2b p1e p1eb p2e p2eb
+ p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb fast fastb slow slowb clr clrb vdd 0 biquad_core

* comparator
cwire_v3 v3 0 10f
xstrongarm v3 vref fire outp outn vdd 0 strongarm
xlatch outp outn below below_b vdd 0 sr_latch

.options reltol=1e-3 method=gear
.save v(v3) v(fire)
.control
tran 1n 17.5u
set wr_singlescale
set wr_vecnames
wrdata core.dat v(v3) v(fire)
.endc
.end
