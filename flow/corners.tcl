# Worst slack at each corner
set corner_report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
    puts $corner_report [format "%s %s %.4f" $corner $check [sta::time_sta_ui $slack]]
  }
}
close $corner_report
