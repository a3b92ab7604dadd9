# Sequencer timing at one corner

# Read the routed design and one corner's Liberty
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)

# Read the constraints and the routed parasitics
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Derate cells and nets by 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check that every path is constrained
puts "== check_setup"
check_setup -verbose

# Report the worst paths
puts "== setup paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
puts "== hold paths"
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Report the worst slacks
puts "== worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
