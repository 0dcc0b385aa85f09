# each corner's worst setup and hold slack on the final extraction, by path group, then the paths
set name $::env(REPORTS_DIR)/6_corners.rpt
set rpt [open $name w]
puts $rpt "dr_calctl routed, final parasitics"
close $rpt
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set rpt [open $name a]
    puts $rpt "\n== corner $corner $check"
    puts $rpt [format "worst slack %.4f" [worst_slack -$side -corner $corner]]
    close $rpt
    report_checks -corner $corner -path_delay $side -format end -digits 4 >> $name
  }
}
set rpt [open $name a]
puts $rpt "\n== paths"
close $rpt
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded >> $name
  report_checks -corner $corner -path_delay min -format full_clock_expanded >> $name
}
