# Repair after the clock tree

# Read the port budgets again, now against the built tree
set ::clock_tree_built 1
source $::env(SYNCPUMP_SDC_FILE)
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
