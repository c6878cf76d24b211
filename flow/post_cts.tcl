# Repair after the clock tree

# Read the constraints again with the clocks propagated
set ::clock_tree_built 1
source $::env(ABALUN_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
