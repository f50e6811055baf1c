read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# the load must be set before the parasitics are read, or it is timed wrongly
read_spef $::env(FLOW_RESULTS)/6_final.spef

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
