# Timing repair after the clock tree, once the port budgets can follow it
set ::clock_tree_built 1
read_sdc $::env(LANE_SDC_FILE)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
