# worst slack and total power at each corner, on the final extraction
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "corner $corner"
  puts $report "setup_slack_ns [format %.4f [sta::worst_slack -max -scene $corner]]"
  puts $report "hold_slack_ns [format %.4f [sta::worst_slack -min -scene $corner]]"
  puts $report "power_w [format %.6e [lindex [sta::design_power $scene] 3]]"
}
close $report
