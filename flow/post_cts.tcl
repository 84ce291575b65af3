# after the tree: port budgets against the registers' mean clock arrival, then repair
set ::clock_tree_built 1
source $::env(AITRX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
