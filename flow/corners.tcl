# ---------------------------------------------------------------------------
# corners.tcl  worst setup and hold slack of each corner
# ---------------------------------------------------------------------------
# The final report gives the worst over all corners alone; this table keeps
# each corner, timed on the final extraction.
set report [open [file join $::env(REPORTS_DIR) 6_corners.rpt] w]
puts $report "corner setup_slack_ns hold_slack_ns"
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
  set hold  [sta::format_time [sta::worst_slack_scene $scene min] 4]
  puts $report "$corner $setup $hold"
}
close $report
