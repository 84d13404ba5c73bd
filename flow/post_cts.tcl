# ------------------------------------------------------------------------------
# post_cts.tcl    Timing repair on the built clock trees
# ------------------------------------------------------------------------------

# Read the SDC again, so that its clocks propagate through the trees
set ::clock_tree_built 1
source $::env(TABREC_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
