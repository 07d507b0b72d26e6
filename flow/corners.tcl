# worst setup and hold slack of each liberty corner, on the extracted parasitics and the derated constraints
set path $::env(REPORTS_DIR)/6_corners.rpt
close [open $path w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $path a]
    puts $report "corner $corner $check"
    close $report
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $path
  }
}
