# Final timing of each corner alone

set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

# list every endpoint of each corner, setup and hold
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set handle [open $corner_report a]
    puts $handle "== corner $corner path_delay $delay"
    close $handle
    report_checks -path_delay $delay -scenes $corner -format end -digits 3 \
      -group_path_count 100000 -endpoint_path_count 1 >> $corner_report
  }
}
