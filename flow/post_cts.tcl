# PORT DELAYS FROM THE TREE
# SDC_FILE is no longer set at this stage, hence the flow's own name for it.
set ::clock_tree_built 1
source $::env(GAIN_SEARCH_SDC)

# TIMING REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
