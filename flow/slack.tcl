set results $::env(RXCTL_RESULTS)
set sta_recovery_removal_checks_enabled 1

read_liberty $::env(RXCTL_LIB)
read_verilog $results/6_final.v
link_design rxctl
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(RXCTL_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner: $::env(RXCTL_CORNER)"
puts "setup slack ns: [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold slack ns: [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "slew violations: [sta::max_slew_violation_count]"
puts "capacitance violations: [sta::max_capacitance_violation_count]"
puts "fanout violations: [sta::max_fanout_violation_count]"
puts "setup check clean: [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]"
