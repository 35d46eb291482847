# Readout of the chain bench: compares each strobed level at out with the charge sent.
# usage: tclsh readout.tcl FILE BASELINE_TIME Q1 Q2 ... (FILE relative to $SIGNOFF_DIR when that is set)

proc fail {message} {
    puts stderr "readout: $message"
    exit 1
}

proc read_table {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set names {}
    set rows {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {$names eq {}} { set names $line; continue }
        if {[llength $line] != [llength $names]} { fail "line has [llength $line] columns, header has [llength $names]: $line" }
        foreach value $line {
            if {![string is double -strict $value]} { fail "not a number: $value" }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} { fail "$path holds no waveform" }
    return [list $names $rows]
}

proc column {names name} {
    set index [lsearch -exact $names $name]
    if {$index < 0} { fail "no column $name" }
    return $index
}

# linear interpolation of column y at time t
proc value_at {rows ti yi t} {
    set previous {}
    foreach row $rows {
        set time [lindex $row $ti]
        if {$time >= $t} {
            if {$previous eq {}} { return [lindex $row $yi] }
            set t0 [lindex $previous $ti]
            set y0 [lindex $previous $yi]
            set y1 [lindex $row $yi]
            if {$time == $t0} { return $y1 }
            return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($time - $t0)}]
        }
        set previous $row
    }
    fail "time $t is past the end of the waveform"
}

# mean of column y over each interval where column s is above threshold
proc strobed_levels {rows ti si yi threshold} {
    set levels {}
    set high 0
    foreach row $rows {
        set s [lindex $row $si]
        if {$s > $threshold} {
            if {!$high} { set sum 0.0; set count 0; set high 1 }
            set sum [expr {$sum + [lindex $row $yi]}]
            incr count
        } elseif {$high} {
            lappend levels [expr {$sum / $count}]
            set high 0
        }
    }
    if {$high} { fail "waveform ends while the strobe is high" }
    return $levels
}

# events read in order within tolerance; the first miss, or a missing readout, ends the count
proc events_correct {levels baseline charges gain tolerance} {
    set correct 0
    foreach level $levels charge $charges {
        if {$charge eq "" || $level eq ""} { break }
        set read_mv [expr {($level - $baseline) * 1000.0}]
        set wanted_mv [expr {$gain * $charge}]
        if {abs($read_mv - $wanted_mv) > $tolerance * $wanted_mv} { break }
        incr correct
    }
    return $correct
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 3} { fail "usage: readout.tcl FILE BASELINE_TIME Q1 \[Q2 ...\]" }
    set path [lindex $argv 0]
    if {[info exists env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
        set path [file join $env(SIGNOFF_DIR) $path]
    }
    set baseline_time [lindex $argv 1]
    set charges [lrange $argv 2 end]
    foreach value [concat $baseline_time $charges] {
        if {![string is double -strict $value]} { fail "not a number: $value" }
    }
    lassign [read_table $path] names rows
    set ti [column $names time]
    set oi [column $names v(out)]
    set si [column $names v(strobe)]
    set baseline [value_at $rows $ti $oi $baseline_time]
    set levels [strobed_levels $rows $ti $si $oi 0.5]
    set index 0
    foreach level $levels {
        incr index
        puts [format "readout_%d_mv = %.1f" $index [expr {($level - $baseline) * 1000.0}]]
    }
    puts "readouts = [llength $levels]"
    puts "events_correct = [events_correct $levels $baseline $charges 20.0 0.2]"
}
