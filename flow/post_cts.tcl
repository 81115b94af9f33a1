# Timing repair once the clock tree is built

# Read the constraints again so that the port delays count from the tree's mean arrival.
# SDC_FILE is no longer set at this stage, so the path comes in as DOBRIX_SDC.
set ::clock_tree_built 1
source $::env(DOBRIX_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
