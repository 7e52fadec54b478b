# Timing repair after the clock tree
# The flow's own repair (skipped) would keep the pre-tree constraints, so the SDC is
# read again with the tree marked as built.
set ::clock_tree_built 1
source $::env(RADMOTE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
