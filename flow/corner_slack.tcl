# Worst slack of each corner on its own, since the flow's metrics give only the worst of all.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
        puts $report "$corner $check [sta::format_time [$path slack] 4]"
    }
}
close $report
