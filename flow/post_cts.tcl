# boostif_ctrl repair after the clock tree

# Read the SDC again with the tree built, then repair setup and hold
set ::clock_tree_built 1
source $::env(BOOSTIF_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
