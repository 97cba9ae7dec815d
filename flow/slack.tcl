# ==============================================================================
# slack.tcl    Worst setup and hold slack of each corner
# ==============================================================================

proc write_corner_slack { filename } {
  set report [open $filename w]
  foreach corner $::env(CORNERS) {
    foreach {kind delay} {setup max hold min} {
      set paths [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack -group_path_count 1]
      set worst ""
      foreach path $paths {
        set slack [get_property $path slack]
        if { $worst eq "" || $slack < $worst } {
          set worst $slack
        }
      }
      if { $worst eq "" } {
        puts $report "$kind $corner none"
      } else {
        puts $report [format "%s %s %.2f" $kind $corner $worst]
      }
    }
  }
  close $report
}
