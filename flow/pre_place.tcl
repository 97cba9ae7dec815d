# ==============================================================================
# pre_place.tcl    Timing of the synthesised netlist, ideal clocks
# ==============================================================================

source $::env(SCRIPTS_DIR)/load.tcl
load_design 1_synth.odb 1_synth.sdc

# The resets reach thousands of flops from one driver until placement
# builds their buffer trees, so recovery and removal are left to the routed
# flow and only paths to data pins are timed here.
set_false_path -to [all_registers -async_pins]

source $::env(LONAR_ROOT)/flow/slack.tcl
write_corner_slack $::env(REPORTS_DIR)/1_corner_slack.rpt
report_checks -path_delay max -group_path_count 5 -format full -digits 1 > $::env(REPORTS_DIR)/1_worst_path.rpt
