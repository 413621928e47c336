# After the clock tree (POST_CTS_TCL; SKIP_CTS_REPAIR_TIMING = 1): the SDC again with the tree
# built, so that the propagated clock counts, then repair of setup and hold at both corners
set ::clock_tree_built 1
source $::env(MARCH_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
