# ============================================================================
# post_cts.tcl   port budgets from the built tree, then repair
# ============================================================================

# The SDC is read again so that its port delays count from the mean clock
# arrival of the built tree; only then are setup and hold repaired.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
