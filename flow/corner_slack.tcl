# worst slack of each corner on its own, beside the flow's worst over both
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report w]
close $channel
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set channel [open $report a]
        puts $channel "\n=========================================================================="
        puts $channel "finish report_checks -path_delay $delay -scenes $corner"
        puts $channel "--------------------------------------------------------------------------"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only >> $report
    }
}
