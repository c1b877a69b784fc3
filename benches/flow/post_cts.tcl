# Port budgets follow the built tree
# The stock repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING), because its constraints
# still count the port delays from the ideal clock. Sourcing the SDC again with the tree built
# moves them to the mean clock arrival, and the repair then fixes hold on the port paths too.
set ::clock_tree_built 1
source $::env(INTANK_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Setup and hold repair
repair_timing_helper

# Legal placement
detailed_placement
check_placement -verbose
