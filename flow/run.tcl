# The sequencer through the stock OpenROAD flow, from scratch, with its routing and slack figures.
# usage (from the project root): tclsh flow/run.tcl

set corners {slow fast}

# REPORT READING

proc read_report {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc count_value {path line text} {
    if {![string is integer -strict $text] || $text < 0} { error "$path: not a count: $line" }
    return $text
}

# Violations left by the detailed router: its last count in the route log, which must agree with the
# entries of its DRC report (an empty report when the routing is clean).
proc route_violations {log_path drc_path} {
    set count ""
    foreach line [split [read_report $log_path] "\n"] {
        if {[string match {*DRT-0199*} $line]} {
            if {![regexp {Number of violations = (\S+)\.$} $line -> value]} { error "$log_path: cannot read: $line" }
            set count [count_value $log_path $line $value]
        }
    }
    if {$count eq ""} { error "$log_path: no count of routing violations" }

    set entries 0
    foreach line [split [read_report $drc_path] "\n"] {
        if {[string match {violation type:*} [string trim $line]]} { incr entries }
    }
    if {$entries != $count} { error "$drc_path lists $entries violations, the route log counts $count" }
    return $count
}

# Nets that break the antenna rule after the router's own repair: the last check in the route log.
proc antenna_violations {log_path} {
    set count ""
    foreach line [split [read_report $log_path] "\n"] {
        if {[string match {*ANT-0002*} $line]} {
            if {![regexp {Found (\S+) net violations\.$} $line -> value]} { error "$log_path: cannot read: $line" }
            set count [count_value $log_path $line $value]
        }
    }
    if {$count eq ""} { error "$log_path: no antenna check" }
    return $count
}

# Worst slack of each section "corner CORNER CHECK" of the corner report, as a dict keyed by
# {corner check}. Every row of a section's table is a path group and its slack.
proc corner_slacks {path} {
    set slacks {}
    set section ""
    set rows 0
    foreach line [split [read_report $path] "\n"] {
        set line [string trim $line]
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
            if {$section ne "" && $rows == 0} { error "$path: section $section has no slack" }
            set section [list $corner $check]
            if {[dict exists $slacks $section]} { error "$path: section $section appears twice" }
            set rows 0
            continue
        }
        if {$line eq "" || [regexp {^(=+|-+)$} $line] || [regexp {^Group\s+Slack$} $line]} { continue }
        if {$section eq ""} { error "$path: a line outside any section: $line" }
        set words [regexp -all -inline {\S+} $line]
        lassign $words group value
        if {[llength $words] != 2 || ![string is double -strict $value] || abs($value) >= 1e6} {
            error "$path: cannot read: $line"
        }
        if {![dict exists $slacks $section] || $value < [dict get $slacks $section]} {
            dict set slacks $section [expr {double($value)}]
        }
        incr rows
    }
    if {$section ne "" && $rows == 0} { error "$path: section $section has no slack" }
    return $slacks
}

# Worst slack of one check over the corners, each of which must be in the report.
proc worst_slack {slacks corners check} {
    set worst ""
    foreach corner $corners {
        if {![dict exists $slacks [list $corner $check]]} { error "no $check slack at the $corner corner" }
        set value [dict get $slacks [list $corner $check]]
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    return $worst
}

# The derates must still be in the constraints that the final report reads.
proc check_derates {path} {
    set text [read_report $path]
    foreach {side factor} {early 0.95 late 1.05} {
        if {![regexp -line "^set_timing_derate -$side (\\S+)\\s*$" $text -> value]
            || ![string is double -strict $value] || abs($value - $factor) > 1e-6} {
            error "$path has no $side derate of $factor"
        }
    }
}

# FLOW

proc run_flow {root work} {
    if {![info exists ::env(FLOW_HOME)]} { error "FLOW_HOME is not set" }
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]

    # make runs inside build/flow, because some steps write into the working folder.
    set command [list make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 finish]
    if {[catch {exec {*}$command >& $log}]} {
        set lines [split [string trim [read_report $log]] "\n"]
        puts stderr [join [lrange $lines end-20 end] "\n"]
        error "the flow failed, see $log"
    }
}

proc main {} {
    global corners
    set root [file dirname [file dirname [file normalize [info script]]]]
    set work [file join $root build flow]
    set design ihp-sg13g2/sequencer/base
    set logs [file join $work logs $design]
    set reports [file join $work reports $design]
    set results [file join $work results $design]

    set start [clock seconds]
    run_flow $root $work
    set minutes [expr {([clock seconds] - $start) / 60.0}]

    set route_log [file join $logs 5_2_route.log]
    set drc [route_violations $route_log [file join $reports 5_route_drc.rpt]]
    set antenna [antenna_violations $route_log]
    check_derates [file join $results 6_1_fill.sdc]
    set slacks [corner_slacks [file join $reports 6_corner_slack.rpt]]
    set setup [worst_slack $slacks $corners setup]
    set hold [worst_slack $slacks $corners hold]

    puts "route_violations = [expr {$drc + $antenna}]"
    puts [format "setup_slack_ns = %.4f" $setup]
    puts [format "hold_slack_ns = %.4f" $hold]
    puts "# $drc routing and $antenna antenna violations"
    foreach corner $corners {
        puts [format "# %s: setup %.4f ns, hold %.4f ns" $corner \
            [dict get $slacks [list $corner setup]] [dict get $slacks [list $corner hold]]]
    }
    set metrics [read_report [file join $logs 6_report.json]]
    if {[regexp {"finish__design__instance__count__stdcell": (\d+)} $metrics -> cells]
        && [regexp {"finish__design__die__area": ([0-9.]+)} $metrics -> die]} {
        puts "# $cells cells without fill, die $die um2"
    }
    puts [format "# flow took %.1f minutes" $minutes]
}

if {[info script] eq $::argv0} {
    if {[catch main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
