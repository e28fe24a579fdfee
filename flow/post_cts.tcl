# the tree is built, so the constraints are read again with propagated clocks
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
