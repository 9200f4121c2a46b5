# The flow's own repair after the tree is skipped, so it runs here on the constraints with the tree built
set ::clock_tree_built 1
source $::env(IGURA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
