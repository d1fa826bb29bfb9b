# SLACK AT EACH CORNER
# The flow's own metrics give the worst slack over both corners, so the
# final report adds each corner's slack by path group, and its worst paths.
set slack_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set path_report [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
foreach report [list $slack_report $path_report] {
  close [open $report w]
}

foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set channel [open $slack_report a]
    puts $channel "corner $corner check $check"
    close $channel
    report_checks -path_delay $side -corner $corner -format slack_only -digits 4 >> $slack_report

    set channel [open $path_report a]
    puts $channel "corner $corner check $check"
    close $channel
    report_checks -path_delay $side -corner $corner -group_path_count 3 -fields {slew cap fanout} -digits 3 >> $path_report
  }
}
