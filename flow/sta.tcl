# one corner at a time, so that no clock latency mixes the two
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3

# any warning between the markers fails the bench
puts "begin check_setup"
check_setup -verbose
puts "end check_setup"

puts "liberty [file tail $::env(FLOW_LIBERTY)]"
puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
