# The port budgets count from the built tree, so the SDC is read again before
# timing repair, and the parasitics estimated again after the new loads.
set ::clock_tree_built 1
read_sdc $::env(CAL_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
