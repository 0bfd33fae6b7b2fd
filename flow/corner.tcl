read_liberty $::env(SQ_LIBERTY)
read_db $::env(SQ_RESULTS)/6_final.odb
read_spef $::env(SQ_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(SQ_SDC)

puts "corner $::env(SQ_CORNER) [file tail $::env(SQ_LIBERTY)]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
# OpenSTA crashes on the fanout count unless the limit was asked for first.
puts "max_slew_limit_ns [sta::max_slew_check_limit]"
puts "max_capacitance_limit_pf [sta::max_capacitance_check_limit]"
puts "max_fanout_limit [sta::max_fanout_check_limit]"
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"

# WORST PATHS
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
puts "end of corner $::env(SQ_CORNER)"
