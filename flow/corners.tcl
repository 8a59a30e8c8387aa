# Gavra slack at each corner

# write the worst setup and hold slack of every corner, in ns
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check side} {setup max hold min} {
        set slack [sta::format_time [sta::worst_slack_scene $scene $side] 4]
        puts $report "$check $corner $slack"
        puts "worst $check slack at $corner: $slack ns"
    }
}
close $report
