# ------------------------------------------------------------------------------
# corner_report.tcl   Worst setup and hold slack of each corner
# ------------------------------------------------------------------------------

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report_file w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack]
    if { [llength $paths] == 0 } {
      puts $channel "corner $corner ${check}_slack_ns none"
      continue
    }
    set slack [sta::time_sta_ui [[lindex $paths 0] slack]]
    puts $channel [format "corner %s %s_slack_ns %.4f" $corner $check $slack]
  }
}
close $channel

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap fanout} >> $report_file
  }
}
