# The stock step repairs against ideal clocks. Here the constraints are read again with
# the tree built, so the port delays count from the propagated clock before repair.
set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
