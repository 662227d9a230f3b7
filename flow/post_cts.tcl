# Timing repair after the clock tree

# The flow has unset SDC_FILE by now, so the constraints come under a name of their own. Read again once the
# tree is built, they take the port budgets from the tree's mean arrival, and the parasitics are estimated
# again after their loads.
set ::clock_tree_built 1
source $::env(SEARCH_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
