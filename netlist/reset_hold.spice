* Reset hold logic of both channels

* The state machine is the RTL itself, run by Icarus through d_cosim. Its
* outputs leave the event domain through pairs of kit inverters simulated as
* transistors, so the analog side never sees the bridge itself.
.subckt reset_hold clk por_n below above bias_ok notch_sel1 notch_sel0 reset_n hold ov_n hold_ov
+ slow slowb fast fastb vdd vss

* inputs
* One threshold for both levels: a band between them gives an unknown state,
* and Icarus counts both 0 to X and X to 1 as rising edges.
aadc [clk por_n below above bias_ok notch_sel1 notch_sel0]
+ [clk_d por_n_d below_d above_d bias_ok_d notch_sel1_d notch_sel0_d] reset_hold_in
.model reset_hold_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* state machine
* d_cosim takes the ports in the module's order and lists the bits of a vector
* port most significant first.
alogic [clk_d por_n_d below_d above_d bias_ok_d notch_sel1_d notch_sel0_d]
+ [reset_n_d hold_d ov_n_d hold_ov_d slow_d fast_d] reset_hold_rtl
.model reset_hold_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/reset_hold.vvp"] delay=10p

* outputs
adac [reset_n_d hold_d ov_n_d hold_ov_d slow_d fast_d] [reset_n_a hold_a ov_n_a hold_ov_a slow_a fast_a] reset_hold_out
.model reset_hold_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
xreset_inv1 reset_n_a vss vss vdd vdd reset_nb sky130_fd_sc_hd__inv_1
xreset_inv2 reset_nb vss vss vdd vdd reset_n sky130_fd_sc_hd__inv_2
xhold_inv1 hold_a vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1
xhold_inv2 hold_b vss vss vdd vdd hold sky130_fd_sc_hd__inv_2
xov_inv1 ov_n_a vss vss vdd vdd ov_nb sky130_fd_sc_hd__inv_1
xov_inv2 ov_nb vss vss vdd vdd ov_n sky130_fd_sc_hd__inv_2
xhold_ov_inv1 hold_ov_a vss vss vdd vdd hold_ov_b sky130_fd_sc_hd__inv_1
xhold_ov_inv2 hold_ov_b vss vss vdd vdd hold_ov sky130_fd_sc_hd__inv_2
xslow_inv1 slow_a vss vss vdd vdd slowb sky130_fd_sc_hd__inv_1
xslow_inv2 slowb vss vss vdd vdd slow sky130_fd_sc_hd__inv_2
xfast_inv1 fast_a vss vss vdd vdd fastb sky130_fd_sc_hd__inv_1
xfast_inv2 fastb vss vss vdd vdd fast sky130_fd_sc_hd__inv_2
.ends reset_hold
