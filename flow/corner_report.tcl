# ==============================================================================
# corner_report.tcl    Corner slacks and named paths after extraction
# ==============================================================================

source $::env(LONAR_ROOT)/flow/slack.tcl
write_corner_slack $::env(REPORTS_DIR)/6_corner_slack.rpt

# paths named in the logic datasheet
set named $::env(REPORTS_DIR)/6_named_paths.rpt
file delete $named
foreach corner $::env(CORNERS) {
  foreach {delay from to} {max rst_div {} min rst_div {} max {} gate_en max qr* {} min qr* {}} {
    set args [list -scenes $corner -path_delay $delay -format full_clock_expanded -digits 1]
    if { $from ne "" } { lappend args -from [get_ports $from] }
    if { $to ne "" }   { lappend args -to [get_ports $to] }
    report_checks {*}$args >> $named
  }
}
