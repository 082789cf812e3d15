# worst slack at each corner

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [worst_slack -max -corner $corner]]
  puts $report [format "%s hold %.4f" $corner [worst_slack -min -corner $corner]]
}
close $report
