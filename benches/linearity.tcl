# Gain and nonlinearity of the held level against charge.
# usage: tclsh linearity.tcl FILE, where each line of FILE is "charge_fC level_mV" (FILE relative to $SIGNOFF_DIR when set)

proc fail {message} {
    puts stderr "linearity: $message"
    exit 1
}

proc read_points {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set points {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[llength $line] != 2} { fail "want two numbers: $line" }
        foreach value $line {
            if {![string is double -strict $value]} { fail "not a number: $value" }
        }
        lappend points $line
    }
    if {[llength $points] < 3} { fail "$path holds [llength $points] points, at least 3 are needed" }
    return $points
}

# least-squares line level = gain * charge + offset
proc fit_line {points} {
    set n [llength $points]
    set sq 0.0; set sv 0.0
    foreach point $points { lassign $point q v; set sq [expr {$sq + $q}]; set sv [expr {$sv + $v}] }
    set mq [expr {$sq / $n}]
    set mv [expr {$sv / $n}]
    set sqq 0.0; set sqv 0.0
    foreach point $points {
        lassign $point q v
        set sqq [expr {$sqq + ($q - $mq) ** 2}]
        set sqv [expr {$sqv + ($q - $mq) * ($v - $mv)}]
    }
    if {$sqq == 0} { fail "all points have the same charge" }
    set gain [expr {$sqv / $sqq}]
    return [list $gain [expr {$mv - $gain * $mq}]]
}

# largest deviation from the line, in percent of the fitted level at the largest charge
proc nonlinearity {points gain offset} {
    set full_charge [lindex [lsort -real -index 0 $points] end 0]
    set full_scale [expr {$gain * $full_charge + $offset}]
    if {$full_scale <= 0} { fail "fitted full scale is $full_scale mV" }
    set worst 0.0
    foreach point $points {
        lassign $point q v
        set deviation [expr {abs($v - ($gain * $q + $offset))}]
        if {$deviation > $worst} { set worst $deviation }
    }
    return [expr {100.0 * $worst / $full_scale}]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} { fail "usage: linearity.tcl FILE" }
    set path [lindex $argv 0]
    if {[info exists env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
        set path [file join $env(SIGNOFF_DIR) $path]
    }
    set points [read_points $path]
    lassign [fit_line $points] gain offset
    puts [format "gain_mv_per_fc = %.4f" $gain]
    puts [format "offset_mv = %.3f" $offset]
    puts [format "nonlinearity_pct_fs = %.4f" [nonlinearity $points $gain $offset]]
}
