# Timing repair after the tree

# Read the SDC again once the tree is built, so that the port delays count
# from the propagated clock arrival, then repair and legalise.
set ::clock_tree_built 1
source $::env(TXPLL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
