# After the clock tree (SKIP_CTS_REPAIR_TIMING = 1): read the SDC again so that the port
# budgets count from the tree's mean clock arrival, then repair setup and hold at both corners.
set ::clock_tree_built 1
source $::env(SAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
