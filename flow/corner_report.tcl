# Worst slack of the routed design at each corner, with the final extraction loaded
set channel [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
    puts $channel [format "%s %s %.4f" $corner $check $slack]
  }
}
close $channel
