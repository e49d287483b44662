set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack]
    if { [llength $ends] == 0 } {
      puts $report "$corner $check none"
    } else {
      puts $report "$corner $check [sta::format_time [[lindex $ends 0] slack] 4]"
    }
  }
}
close $report
