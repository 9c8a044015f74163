* nag-droop top level

.include biquad_core.spice
.include reset_hold.spice

.subckt nag_droop vrail vref clk por_n notch_sel1 notch_sel0 reset_n vdd vss

* divider and tap select
xdivider vrail tap hold vdd vss divider

* bias
xbias ib1 ib2 bias_ok vdd vss bias

* clock phases
xphases clk p1 p1b p2 p2b p1e p1eb p2e p2eb fire vdd vss clock_phases

* segment phases
xgate p1 p1b p2 p2b p1e p1eb p2e p2eb slow slowb p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb
+ vdd vss phase_gate

* filter clear
* Both integrating capacitors are shorted while por_n is low.
xclr_inv por_n vss vss vdd vdd clr sky130_fd_sc_hd__inv_2
xclrb_inv clr vss vss vdd vdd clrb sky130_fd_sc_hd__inv_2

* biquad
xcore tap v3 vref ib1 ib2 p1 p1b p2 p2b p1e p1eb p2e p2eb
+ p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb fast fastb slow slowb clr clrb vdd vss biquad_core

* comparator
xstrongarm v3 vref fire outp outn vdd vss strongarm
xlatch outp outn below below_b vdd vss sr_latch

* reset state machine
* notch_sel is latched while por_n is low, and slow and fast select the segments.
xlogic clk por_n below bias_ok notch_sel1 notch_sel0 reset_n hold slow slowb fast fastb vdd vss reset_hold

* wiring
cwire_v3 v3 vss 10f
.ends nag_droop
