# Worst slack at each corner

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report w]
puts $channel "Worst slack of each path group after detailed routing, derates of the SDC applied"
close $channel

foreach scene $::env(CORNERS) {
    foreach side {max min} {
        set channel [open $report a]
        puts $channel "\n== scene $scene path_delay $side"
        close $channel
        report_checks -path_delay $side -scenes $scene -format slack_only >> $report
    }
}

foreach scene $::env(CORNERS) {
    foreach side {max min} {
        set channel [open $report a]
        puts $channel "\n== worst path, scene $scene path_delay $side"
        close $channel
        report_checks -path_delay $side -scenes $scene -format full_clock_expanded >> $report
    }
}
