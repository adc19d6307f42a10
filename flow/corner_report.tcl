# ==============================================================================
# corner_report.tcl    Worst paths of each corner in the final report
# ==============================================================================
# ORFS reports the worst slack over both corners. Each corner's own setup and
# hold paths are appended to the final report, with the SDC's derates.

set report $::env(REPORTS_DIR)/6_finish.rpt

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "\n=========================================================================="
    puts $stream "finish report_checks -path_delay $delay -scenes $corner"
    puts $stream "--------------------------------------------------------------------------"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap input net fanout} -digits 3 >> $report
  }
}
