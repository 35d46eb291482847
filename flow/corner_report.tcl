# SLACK AT EACH CORNER
# The stock report gives the worst slack over all corners only, so each corner gets its own section here.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set handle [open $report w]
close $handle

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $report a]
        puts $handle "\n=========================================================================="
        puts $handle "corner $corner $check"
        puts $handle "--------------------------------------------------------------------------"
        close $handle
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
    }
}
