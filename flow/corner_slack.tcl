# worst setup and hold slack of each corner alone, after the final extraction
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
    puts $channel [format "%s %s %.4f" $corner $check [sta::time_sta_ui $slack]]
  }
}
close $channel
