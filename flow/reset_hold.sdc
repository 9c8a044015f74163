# reset_hold constraints

current_design reset_hold

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# The comparator latches change below and above near the falling clk edge,
# half a period ahead of the sampling edge, so their window is centred on 50 ns.
set_input_delay -clock clk -max 55 [get_ports {below above}]
set_input_delay -clock clk -min 45 [get_ports {below above}]

# por_n and bias_ok come from the power-on reset and the bias block with no
# relation to clk. They clear the reset synchroniser, whose own release into
# both counters is timed as recovery and removal, and por_n low also opens the
# notch latches.
set_false_path -from [get_ports {por_n bias_ok}]

# notch_sel is static and is taken by two latches that are open while por_n is
# low and have no clock. It must settle before por_n rises, and slow and fast
# then stay put until the next por_n, so neither side is timed to clk.
set_false_path -from [get_ports {notch_sel[*]}]
set_false_path -to [get_ports {slow fast}]

set_output_delay -clock clk -max 20 [get_ports {reset_n hold ov_n hold_ov}]
set_output_delay -clock clk -min 0 [get_ports {reset_n hold ov_n hold_ov}]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
