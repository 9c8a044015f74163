* Reset hold logic

* The state machine is the RTL itself, run by Icarus through d_cosim. Its two
* outputs leave the event domain through pairs of kit inverters simulated as
* transistors, so the analog side never sees the bridge itself.
.subckt reset_hold clk por_n below bias_ok reset_n hold vdd vss

* inputs
* One threshold for both levels: a band between them gives an unknown state,
* and Icarus counts both 0 to X and X to 1 as rising edges.
aadc [clk por_n below bias_ok] [clk_d por_n_d below_d bias_ok_d] reset_hold_in
.model reset_hold_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* state machine
alogic [clk_d por_n_d below_d bias_ok_d] [reset_n_d hold_d] reset_hold_rtl
.model reset_hold_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/reset_hold.vvp"] delay=10p

* outputs
adac [reset_n_d hold_d] [reset_n_a hold_a] reset_hold_out
.model reset_hold_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
xreset_inv1 reset_n_a vss vss vdd vdd reset_nb sky130_fd_sc_hd__inv_1
xreset_inv2 reset_nb vss vss vdd vdd reset_n sky130_fd_sc_hd__inv_2
xhold_inv1 hold_a vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1
xhold_inv2 hold_b vss vss vdd vdd hold sky130_fd_sc_hd__inv_2
.ends reset_hold
