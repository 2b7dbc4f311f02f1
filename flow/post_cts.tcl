# timing repair after the tree, against the propagated clock
set ::clock_tree_built 1
read_sdc $::env(VREF_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
