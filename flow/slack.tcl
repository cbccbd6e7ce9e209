read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SLACK_RULES)
write_spef $::env(SLACK_SPEF)
read_spef $::env(SLACK_SPEF)

# CONSTRAINTS
if {[info exists ::env(SLACK_PERIOD_NS)]} { set ::clock_period_ns $::env(SLACK_PERIOD_NS) }
set ::clock_tree_built 1
source $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# A set_load after the first read_spef is timed wrongly until the SPEF is read again.
read_spef $::env(SLACK_SPEF)

# SLACK
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "slack period [sta::time_sta_ui [[sta::find_clock clk] period]]"
puts "slack setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "slack hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
