# Repair after the clock tree

# Read the constraints again with the tree in place
set ::clock_tree_built 1
source $::env(REGISTER_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
