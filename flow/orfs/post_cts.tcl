# SDC_FILE is unset by this step, so the constraints come in under a name of our own.
set ::clock_tree_built 1
source $::env(LO_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
