* nag-droop top level: a window monitor of two channels

.include biquad_core.spice
.include reset_hold.spice

.subckt nag_droop vrail vref clk por_n notch_sel1 notch_sel0 reset_n ov_n vdd vss

* dividers and tap select
* Each channel has a string of its own: a switched input on a shared string draws
* charge from its tap while the other channel decides, and a second anti-alias
* capacitor on one string would slow both taps.
xdivider vrail tap hold vdd vss divider
xdivider_ov vrail tap_ov hold_ov vdd vss divider_ov

* bias
xbias ib1 ib2 ib3 ib4 bias_ok vdd vss bias

* clock phases, shared by both channels
xphases clk p1 p1b p2 p2b p1e p1eb p2e p2eb fire vdd vss clock_phases

* segment phases, shared by both channels
xgate p1 p1b p2 p2b p1e p1eb p2e p2eb slow slowb p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb
+ vdd vss phase_gate

* filter clear
* Every integrating capacitor of both channels is shorted while por_n is low.
xclr_inv por_n vss vss vdd vdd clr sky130_fd_sc_hd__inv_2
xclrb_inv clr vss vss vdd vdd clrb sky130_fd_sc_hd__inv_2

* undervoltage channel
* V3 rises above vref as the rail falls under its trip.
xcore tap v3 vref ib1 ib2 p1 p1b p2 p2b p1e p1eb p2e p2eb
+ p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb fast fastb slow slowb clr clrb vdd vss biquad_core
xstrongarm v3 vref fire outp outn vdd vss strongarm
xlatch outp outn below below_b vdd vss sr_latch

* overvoltage channel
* The same core on the upper string; V3_ov falls below vref as the rail rises over
* its trip, so the comparator's inputs are the other way round.
xcore_ov tap_ov v3_ov vref ib3 ib4 p1 p1b p2 p2b p1e p1eb p2e p2eb
+ p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb fast fastb slow slowb clr clrb vdd vss biquad_core
xstrongarm_ov vref v3_ov fire outp_ov outn_ov vdd vss strongarm
xlatch_ov outp_ov outn_ov above above_b vdd vss sr_latch

* reset state machine
* notch_sel is latched while por_n is low, and slow and fast select the segments
* of both cores.
xlogic clk por_n below above bias_ok notch_sel1 notch_sel0 reset_n hold ov_n hold_ov
+ slow slowb fast fastb vdd vss reset_hold

* wiring
cwire_v3 v3 vss 10f
cwire_v3_ov v3_ov vss 10f
.ends nag_droop
