# ------------------------------------------------------------------
# corners.tcl: worst paths at each timing corner, final report
# ------------------------------------------------------------------
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report $::env(REPORTS_DIR)/6_finish_${check}_${corner}.rpt
    report_checks -path_delay $delay -corner $corner -group_path_count 1 -digits 4 \
      -format full_clock_expanded > $report
  }
}
