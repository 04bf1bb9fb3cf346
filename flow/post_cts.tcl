# ----------------------------------------------------------------------------
# post_cts.tcl   port budgets on the built tree, then timing repair
# ----------------------------------------------------------------------------

# Constraints again, now against the tree
set ::clock_tree_built 1
source $::env(WTV_SDC_FILE)
estimate_parasitics -placement

# Setup and hold repair
repair_timing_helper
detailed_placement
check_placement -verbose
