# Worst slack of the routed reset_hold at one corner

read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_RESULTS)/6_final.sdc
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# derate every delay by 5% against the check
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# list what is left untimed or unannotated
check_setup -verbose
report_parasitic_annotation -report_unannotated

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# report the synchronised reset release at the counter
set async_pins [all_registers -async_pins]
report_checks -path_delay max -to $async_pins -format full_clock_expanded -digits 4
report_checks -path_delay min -to $async_pins -format full_clock_expanded -digits 4

# report each comparator input and each channel's outputs
foreach port {below above} {
  report_checks -path_delay min_max -from [get_ports $port] -format full_clock_expanded -digits 4
}
foreach port {reset_n hold ov_n hold_ov} {
  report_checks -path_delay min_max -to [get_ports $port] -format full_clock_expanded -digits 4
}

# print the figures last
puts "endpoints = [llength [sta::endpoints]]"
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
