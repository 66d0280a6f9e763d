# After the clock tree (SKIP_CTS_REPAIR_TIMING = 1): the port budgets are
# counted again from the built tree's mean arrival (constraint.sdc), then the
# flow's own timing repair and legalisation run as cts.tcl would run them.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
