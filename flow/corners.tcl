# Worst paths of the routed design at each corner
set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $filename w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_puts "\n=========================================================================="
    report_puts "finish report_checks -path_delay $delay -corner $corner"
    report_puts "--------------------------------------------------------------------------"
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded -digits 4 >> $filename
  }
}
