# The flow's own repair after the tree is skipped, because SDC_FILE is
# unset by now and the port budgets must be read again on the built tree.
set ::clock_tree_built 1
source $::env(BAFTUNE_SDC)
repair_timing_helper
detailed_placement
