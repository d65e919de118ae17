# The stock step skips its own repair, because SDC_FILE is unset by now and the port delays
# must be taken against the built tree. The skew checks are read here too, so that repair sizes
# the row and tog drivers to them and the later stages carry them in their SDC.
set ::clock_tree_built 1
source $::env(TAPRAM_SDC)
source $::env(TAPRAM_SKEW_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
