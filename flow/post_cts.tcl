# After the clock tree (POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the tree is built, so the SDC read
# again propagates the clock and counts port budgets from the tree's mean arrival; then setup and hold repair
# at both Liberty corners and legalisation.
set ::clock_tree_built 1
read_sdc $::env(ISELDA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
