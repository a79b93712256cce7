# worst slack of each path group, one section for each corner and check
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
file delete -force $report

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "=========================================================================="
    puts $stream "$check $corner"
    puts $stream "--------------------------------------------------------------------------"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
  }
}
