# the stock repair after the tree times ideal clocks; this one reads the sdc again with the tree built
set ::clock_tree_built 1
read_sdc $::env(ZAPTILE_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
