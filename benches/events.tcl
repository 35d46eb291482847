# Judges every readout of a flag bench: read right, flagged, or wrong with no flag.
# usage: tclsh events.tcl FILE [--recovery TIME CHARGE] GROUP ...
#   GROUP is [ref:]START:Q or START:Q1,Q2, in time order, START the time of its first charge.
#   A ref group's readout sets the isolated level of its charge; other charges scale from the largest ref. FILE is relative to $SIGNOFF_DIR when set.

source [file join [file dirname [info script]] readout.tcl]

# 2% of the 600 mV full scale
set tolerance_mv 12.0
set flag_threshold 0.5

proc events_fail {message} {
    puts stderr "events: $message"
    exit 1
}

proc parse_group {text} {
    set reference 0
    if {[string match ref:* $text]} {
        set reference 1
        set text [string range $text 4 end]
    }
    set parts [split $text :]
    if {[llength $parts] != 2} { events_fail "group '$text' is not START:Q" }
    lassign $parts start charges
    if {![string is double -strict $start]} { events_fail "group start '$start' is not a number" }
    set charges [split $charges ,]
    if {[llength $charges] < 1 || [llength $charges] > 2} { events_fail "group '$text' needs one or two charges" }
    foreach charge $charges {
        if {![string is double -strict $charge] || $charge <= 0} { events_fail "charge '$charge' is not a positive number" }
    }
    if {$reference && [llength $charges] != 1} { events_fail "a reference group holds one charge" }
    return [dict create start $start charges $charges reference $reference]
}

# each strobe: its start time, mean level at out, and the flags seen while it is high
proc strobes {rows ti si oi pi vi li} {
    global flag_threshold
    set found {}
    set high 0
    foreach row $rows {
        if {[lindex $row $si] > 0.5} {
            if {!$high} {
                set high 1
                set start [lindex $row $ti]
                set sum 0.0
                set count 0
                set piled 0
                set overloaded 0
                set lost 0
            }
            set sum [expr {$sum + [lindex $row $oi]}]
            incr count
            if {[lindex $row $pi] > $flag_threshold} { set piled 1 }
            if {[lindex $row $vi] > $flag_threshold} { set overloaded 1 }
            if {[lindex $row $li] > $flag_threshold} { set lost 1 }
        } elseif {$high} {
            set high 0
            lappend found [dict create start $start level [expr {$sum / $count}] \
                flagged [expr {$piled || $overloaded}] lost $lost]
        }
    }
    if {$high} { events_fail "waveform ends while the strobe is high" }
    return $found
}

# A charge with no reference of its own (an overload) scales from the largest reference.
proc isolated_level {isolated charge} {
    if {[dict exists $isolated $charge]} { return [dict get $isolated $charge] }
    if {[dict size $isolated] == 0} { events_fail "no reference before the $charge fC event" }
    set largest [lindex [lsort -real [dict keys $isolated]] end]
    return [expr {[dict get $isolated $largest] * $charge / $largest}]
}

# outcome of every readout against the groups; returns counts and the recovery time
proc judge {groups readouts baseline recovery} {
    global tolerance_mv
    set isolated [dict create]
    set counts [dict create readouts [llength $readouts] flagged 0 correct 0 silent_wrong 0]
    set outcomes {}

    set group_count [llength $groups]
    for {set g 0} {$g < $group_count} {incr g} {
        set group [lindex $groups $g]
        set from [dict get $group start]
        set until [expr {$g + 1 < $group_count ? [dict get [lindex $groups [expr {$g + 1}]] start] : 1e99}]
        set mine {}
        foreach readout $readouts {
            if {[dict get $readout start] > $from && [dict get $readout start] <= $until} { lappend mine $readout }
        }
        set charges [dict get $group charges]
        set label [format "%.2f us" [expr {$from * 1e6}]]

        if {[dict get $group reference]} {
            if {[llength $mine] != 1} { events_fail "reference at $label gave [llength $mine] readouts" }
            set readout [lindex $mine 0]
            if {[dict get $readout flagged]} { events_fail "reference at $label is flagged" }
            set level_mv [expr {([dict get $readout level] - $baseline) * 1000.0}]
            dict set isolated [lindex $charges 0] $level_mv
            puts [format "# reference %s fC at %s reads %.1f mV" [lindex $charges 0] $label $level_mv]
            continue
        }

        set outcome unflagged
        set clean 0
        if {[llength $mine] > [llength $charges]} {
            dict incr counts silent_wrong
            set outcome extra
            puts "# $label: [llength $mine] readouts for [llength $charges] events"
        } elseif {[llength $mine] < [llength $charges]} {
            # a piled pair reads once, with its flag; a lost event shows lost at the next readout
            set next_lost 0
            foreach readout $readouts {
                if {[dict get $readout start] > $until} { set next_lost [dict get $readout lost]; break }
            }
            set flagged_any 0
            foreach readout $mine { if {[dict get $readout flagged]} { set flagged_any 1 } }
            if {$flagged_any || $next_lost} {
                dict incr counts flagged
                set outcome flagged
            } else {
                dict incr counts silent_wrong
                set outcome missing
            }
            puts "# $label: [llength $mine] readouts for [llength $charges] events, $outcome"
        } else {
            set clean 1
            foreach readout $mine charge $charges {
                set level_mv [expr {([dict get $readout level] - $baseline) * 1000.0}]
                set wanted_mv [isolated_level $isolated $charge]
                if {[dict get $readout flagged]} {
                    dict incr counts flagged
                    set outcome flagged
                    set clean 0
                } elseif {abs($level_mv - $wanted_mv) <= $tolerance_mv} {
                    dict incr counts correct
                } else {
                    dict incr counts silent_wrong
                    set outcome wrong
                    set clean 0
                }
                puts [format "# %s: %s fC reads %.1f mV against %.1f mV, %s" $label $charge $level_mv $wanted_mv \
                    [expr {[dict get $readout flagged] ? "flagged" : "unflagged"}]]
            }
        }
        lappend outcomes [list $from $charges $outcome $clean]
    }

    # the first single event of the recovery charge after which every such event reads right unflagged
    set recovery_us ""
    set last_us ""
    if {$recovery ne ""} {
        lassign $recovery after charge
        foreach outcome $outcomes {
            lassign $outcome from charges - clean
            if {$from <= $after || [llength $charges] != 1 || [lindex $charges 0] != $charge} { continue }
            set last_us [expr {($from - $after) * 1e6}]
            if {$clean} {
                if {$recovery_us eq ""} { set recovery_us $last_us }
            } else {
                set recovery_us ""
            }
        }
        if {$last_us eq ""} { events_fail "no single $charge fC event after $after s" }
    }
    return [list $counts $recovery_us $last_us]
}

if {[info script] eq $::argv0} {
    set arguments $argv
    set recovery ""
    set index [lsearch -exact $arguments --recovery]
    if {$index >= 0} {
        set recovery [lrange $arguments [expr {$index + 1}] [expr {$index + 2}]]
        if {[llength $recovery] != 2} { events_fail "--recovery needs TIME and CHARGE" }
        foreach value $recovery {
            if {![string is double -strict $value]} { events_fail "not a number: $value" }
        }
        set arguments [lreplace $arguments $index [expr {$index + 2}]]
    }
    if {[llength $arguments] < 3} { events_fail "usage: events.tcl FILE \[--recovery TIME CHARGE\] GROUP ..." }

    set path [lindex $arguments 0]
    if {[info exists env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
        set path [file join $env(SIGNOFF_DIR) $path]
    }
    set groups {}
    set previous -1
    foreach text [lrange $arguments 1 end] {
        set group [parse_group $text]
        if {[dict get $group start] <= $previous} { events_fail "groups are not in time order at $text" }
        set previous [dict get $group start]
        lappend groups $group
    }
    if {![dict get [lindex $groups 0] reference]} { events_fail "the first group must be a reference" }

    lassign [read_table $path] names rows
    set ti [column $names time]
    set oi [column $names v(out)]
    set si [column $names v(strobe)]
    set pi [column $names v(pileup)]
    set vi [column $names v(overload)]
    set li [column $names v(lost)]

    set baseline [value_at $rows $ti $oi [expr {[dict get [lindex $groups 0] start] - 1e-6}]]
    lassign [judge $groups [strobes $rows $ti $si $oi $pi $vi $li] $baseline $recovery] counts recovery_us last_us
    dict for {name value} $counts { puts "$name = $value" }
    if {$recovery ne ""} {
        if {$recovery_us ne ""} {
            puts [format "recovery_us = %.1f" $recovery_us]
        } else {
            puts [format "# not recovered: the last %s fC event, %.1f us after, was flagged or wrong" \
                [lindex $recovery 1] $last_us]
        }
    }
}
