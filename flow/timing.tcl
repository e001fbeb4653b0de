# One Liberty corner on the routed block, with the flow's own extraction
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# An endpoint without a clock or a constraint would leave the slacks below meaningless.
puts "constraint_problems = [expr {![check_setup -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks]}]"

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_cap_violations = [sta::max_capacitance_violation_count]"

# paths for the record
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -violators -max_slew -max_capacitance -max_fanout
