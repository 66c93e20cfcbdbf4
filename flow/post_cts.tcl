# REPAIR WITH THE TREE BUILT
set ::clock_tree_built 1
source $::env(DWA_SDC_FILE)
repair_timing_helper
detailed_placement
