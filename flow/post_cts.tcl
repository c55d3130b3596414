# port delays move to the built tree's mean arrival, so the constraints are read again
# before the timing repair that the flow's own cts step skips
set ::clock_tree_built 1
source $::env(EASEL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
