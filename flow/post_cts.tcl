# ==============================================================================
# post_cts.tcl    Timing repair after the clock tree
# ==============================================================================

# SDC_FILE is unset at this stage, so the path comes under its own name.
set ::clock_tree_built 1
source $::env(LONAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
