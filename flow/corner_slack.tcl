# WORST SLACK AT EACH CORNER
# The stock final report gives the worst over both corners only.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set title "finish report_checks -scenes $corner -path_delay $delay"
    set handle [open $corner_report a]
    puts $handle "\n[string repeat = 74]\n$title\n[string repeat - 74]"
    close $handle
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $corner_report
  }
}
