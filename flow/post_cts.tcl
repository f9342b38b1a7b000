# Constraints again with the tree built
set ::clock_tree_built 1
source $::env(RANZO_SDC)

repair_timing_helper
detailed_placement
