# Known answers for the flow's report reading, from short reports written for the tests.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow run.tcl]
set passed 0
set failed 0

proc case_path {name} {
    global root
    file join $root tests cases flow_$name
}

proc verdict {ok name detail} {
    global passed failed
    if {$ok} { incr passed; set word pass } else { incr failed; set word FAIL }
    puts "$word $name: $detail"
}

proc expect {name script wanted} {
    if {[catch {uplevel #0 $script} result]} {
        verdict 0 $name "error: $result"
        return
    }
    verdict [expr {abs($result - $wanted) < 1e-9}] $name "wanted $wanted, got $result"
}

proc expect_error {name script} {
    set code [catch {uplevel #0 $script} result]
    verdict [expr {$code != 0}] $name "wanted an error, got: $result"
}

# ROUTING
expect "clean routing" {route_violations [case_path route_clean.log] [case_path drc_clean.rpt]} 0
expect "last routing count" {route_violations [case_path route_dirty.log] [case_path drc_dirty.rpt]} 2
expect "clean antennas" {antenna_violations [case_path route_clean.log]} 0
expect "last antenna check" {antenna_violations [case_path route_dirty.log]} 1

expect_error "report disagrees with log" {route_violations [case_path route_dirty.log] [case_path drc_short.rpt]}
expect_error "garbled count" {route_violations [case_path route_garbled.log] [case_path drc_clean.rpt]}
expect_error "routing never finished" {route_violations [case_path route_unfinished.log] [case_path drc_clean.rpt]}
expect_error "no antenna check" {antenna_violations [case_path route_unfinished.log]}
expect_error "DRC report missing" {route_violations [case_path route_clean.log] [case_path drc_missing.rpt]}
expect_error "route log missing" {antenna_violations [case_path route_missing.log]}

# SLACK
# The worse corner is listed first for setup and second for hold in one report, and the reverse in the other.
expect "setup, worse corner first" {worst_slack [corner_slacks [case_path slack_good.rpt]] {slow fast} setup} 61.3375
expect "hold, worse corner second" {worst_slack [corner_slacks [case_path slack_good.rpt]] {slow fast} hold} 0.1291
expect "corners named in reverse" {worst_slack [corner_slacks [case_path slack_good.rpt]] {fast slow} hold} 0.1291
expect "negative setup" {worst_slack [corner_slacks [case_path slack_negative.rpt]] {slow fast} setup} -1.25
expect "negative hold" {worst_slack [corner_slacks [case_path slack_negative.rpt]] {slow fast} hold} -0.0315

expect_error "corner missing" {worst_slack [corner_slacks [case_path slack_no_fast.rpt]] {slow fast} setup}
expect_error "garbled slack" {corner_slacks [case_path slack_garbled.rpt]}
expect_error "section without slack" {corner_slacks [case_path slack_empty_section.rpt]}
expect_error "slack report missing" {corner_slacks [case_path slack_missing.rpt]}

# DERATES
set code [catch {check_derates [case_path derates.sdc]} result]
verdict [expr {$code == 0}] "both derates" [expr {$code ? "error: $result" : "found"}]
expect_error "early derate missing" {check_derates [case_path derates_late_only.sdc]}

# FLOW FAILURE
set saved [array get env FLOW_HOME]
set env(FLOW_HOME) [case_path no_such_flow]
expect_error "flow fails" {run_flow $root [file join $root build flow_test]}
unset env(FLOW_HOME)
array set env $saved
file delete -force [file join $root build flow_test]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
