# worst slacks of the routed ctrl at one corner, and its antenna check
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
read_spef $::env(RESULTS)/6_final.spef

report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max
report_checks -path_delay min
check_setup -verbose

puts "setup_slack_ns [sta::worst_slack -max]"
puts "hold_slack_ns [sta::worst_slack -min]"
puts "antenna_violations [check_antennas]"
