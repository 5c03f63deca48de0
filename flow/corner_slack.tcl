# Worst slack at each corner

set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $corner_report w]
close $stream

# slack of each path group, one corner at a time
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $corner_report a]
    puts $stream "\n=========================================================================="
    puts $stream "finish report_checks -path_delay $delay -scenes $corner"
    puts $stream "--------------------------------------------------------------------------"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $corner_report
  }
}
