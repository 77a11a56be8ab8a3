# Worst slack of each corner

set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $slack_report w]

foreach corner $::env(CORNERS) {
  set channel [open $slack_report a]
  puts $channel "Corner: $corner"
  close $channel
  report_checks -path_delay max -scenes $corner -format end -digits 4 -no_line_splits >> $slack_report
  report_checks -path_delay min -scenes $corner -format end -digits 4 -no_line_splits >> $slack_report
}
