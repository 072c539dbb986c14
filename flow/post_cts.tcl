# Timing repair once the clock tree stands, with the port budgets taken
# again at the tree's mean arrival.
set ::clock_tree_built 1
source $::env(PHASEGEN_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
