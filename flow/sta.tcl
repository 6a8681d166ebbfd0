# Sign-off timing of the routed sequencer at one corner, from the flow's final database and extraction
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -violators -digits 4

puts "flow_sta corner $::env(FLOW_CORNER)"
puts "flow_sta setup_ns [format %.4f [sta::worst_slack -max]]"
puts "flow_sta hold_ns [format %.4f [sta::worst_slack -min]]"
puts "flow_sta endpoints [llength [sta::endpoints]]"
puts "flow_sta max_slew [sta::max_slew_violation_count]"
puts "flow_sta max_capacitance [sta::max_capacitance_violation_count]"
puts "flow_sta antenna_nets [check_antennas]"
