# The routed design at one corner, in a session of its own
read_liberty $::env(TIMING_LIBERTY)
read_db [file join $::env(TIMING_RESULTS) 6_final.odb]

# The SPEF is read after the SDC, whose loads it would otherwise miss.
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef [file join $::env(TIMING_RESULTS) 6_final.spef]

check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ELECTRICAL RULES
# The counts are read after report_check_types, without which the fanout
# count crashes this OpenROAD.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"

check_antennas
report_cell_usage
report_design_area

# WORST PATHS
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
