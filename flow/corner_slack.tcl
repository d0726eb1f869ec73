# Worst slack at each corner

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $report w]
close $stream

# Write the worst endpoint of every path group, late and early, one corner at a time
foreach corner $::env(CORNERS) {
  set stream [open $report a]
  puts $stream "Corner: $corner"
  close $stream
  report_checks -path_delay min_max -scenes $corner -format end -digits 4 -no_line_splits \
    >> $report
}
