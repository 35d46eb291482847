# Long records on the channel model, too long for CI.
# usage (from the project root): tclsh benches/model_records.tcl transfer MODEL_RUN
#                                tclsh benches/model_records.tcl pairs | recovery | rate
# MODEL_RUN is the out folder of `signoff sim ... model`, whose corner folders hold model_parameters.svh.
# pairs, recovery and rate run the sequencer and the model at the typical fit through the sequencer bench's
# record mode, and use its prediction of every flag.

source [file join [file dirname [info script]] linearity.tcl]

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

set build build/records
set full_scale_mv 600.0
set tolerance_mv 12.0

# EVENT TABLES
# The record bench prints one line an event: event INDEX TIME_US CHARGE_FC FATE EVENTS_ON_ITS_EDGE LEVEL_MV
# ALONE_MV EDGE_ALONE_MV PILEUP OVERLOAD. Each becomes a dict; errors on a garbled line, a count that does
# not match, or a missing failures line.
proc read_events {text count} {
    set events {}
    foreach line [split $text "\n"] {
        if {![string match "event *" $line]} { continue }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 11} { error "want 11 fields: $line" }
        lassign [lrange $words 1 end] index time charge fate size level alone edge_alone pileup overload
        if {$fate ni {read piled lost excused unseen waiting taken}} { error "unknown fate $fate: $line" }
        foreach value [list $index $time $charge $size $level $alone $edge_alone $pileup $overload] {
            if {![string is double -strict $value]} { error "not a number: $value in: $line" }
        }
        lappend events [dict create time $time charge $charge fate $fate size $size level $level alone $alone \
            edge_alone $edge_alone pileup $pileup overload $overload]
    }
    if {[llength $events] != $count} { error "the record printed [llength $events] events of $count" }
    if {![regexp -line {^failures = (\d+)$} $text - failures]} { error "the record printed no failures line" }
    return [list $events $failures]
}

proc flagged {event} {
    expr {[dict get $event pileup] || [dict get $event overload]}
}

# A silent error: a readout with no flag that is more than tolerance_mv from the level that its edge's
# events give alone, or an event that was neither read nor flagged lost.
proc silent {event} {
    global tolerance_mv
    set fate [dict get $event fate]
    if {$fate in {unseen waiting taken}} { return 1 }
    if {$fate ne "read" || [flagged $event]} { return 0 }
    expr {abs([dict get $event level] - [dict get $event edge_alone]) > $tolerance_mv}
}

# Read alone and unflagged: its own edge, no flag
proc clean {event} {
    expr {[dict get $event fate] eq "read" && [dict get $event size] == 1 && ![flagged $event]}
}

# Error of a readout against its event alone, in percent of full scale
proc error_pct {event} {
    global full_scale_mv
    expr {100.0 * ([dict get $event level] - [dict get $event alone]) / $full_scale_mv}
}

# RUNS
set model_sources [lsort [glob -nocomplain -directory model *.sv]]

proc build_record {} {
    global build model_sources
    if {[llength $model_sources] == 0} { fail "no model sources" }
    file mkdir $build
    set binary [file join $build record.vvp]
    exec iverilog -g2012 -DRECORD -o $binary {*}$model_sources rtl/sequencer.sv benches/sequencer_bench.sv
    return $binary
}

# Runs the record bench on each {tag stimulus event_count} job, two at a time, and returns the events and
# failures of each by tag.
proc run_records {jobs} {
    global build
    set binary [build_record]
    set results {}
    while {[llength $jobs] > 0} {
        set pipes {}
        foreach job [lrange $jobs 0 1] {
            lassign $job tag stimulus
            set path [file join $build $tag.stimulus]
            set handle [open $path w]
            puts -nonewline $handle $stimulus
            close $handle
            lappend pipes [open |[list vvp -n $binary +stimulus=$path 2>@1]]
        }
        foreach pipe $pipes job [lrange $jobs 0 1] {
            lassign $job tag stimulus count
            set text [read $pipe]
            if {[catch {close $pipe} message]} { fail "$tag: $message" }
            set handle [open [file join $build $tag.log] w]
            puts -nonewline $handle $text
            close $handle
            if {[catch {read_events $text $count} result]} { fail "$tag: $result" }
            dict set results $tag $result
        }
        set jobs [lrange $jobs 2 end]
    }
    return $results
}

# PAIRS: TWO UNEQUAL CHARGES IN BOTH ORDERS, 0.2 TO 8 US APART, EACH PAIR AFTER A RESET
set pair_charges {20.0 5.0}

proc pair_spacings {} {
    set spacings {}
    for {set step 2} {$step <= 80} {incr step} { lappend spacings [expr {$step / 10.0}] }
    return $spacings
}

# Outcome of one pair, as text that equal outcomes share
proc pair_outcome {first second} {
    if {[dict get $first size] == 2} {
        return "one edge, read as one[expr {[flagged $first] ? ", flagged" : ", no flag"}]"
    }
    set words {}
    foreach event [list $first $second] name {first second} {
        set fate [dict get $event fate]
        set flags {}
        if {[dict get $event pileup]} { lappend flags pileup }
        if {[dict get $event overload]} { lappend flags overload }
        switch -- $fate {
            read { lappend words "$name read[expr {[llength $flags] ? " with [join $flags { and }]" : ""}]" }
            piled { lappend words "$name piled on the first" }
            lost { lappend words "$name lost" }
            default { lappend words "$name $fate" }
        }
    }
    join $words ", "
}

# Consecutive spacings of one outcome as bands {from to outcome worst_unflagged_pct worst_flagged_pct silent}
proc pair_bands {spacings results} {
    global full_scale_mv
    set bands {}
    foreach spacing $spacings result $results {
        lassign $result first second
        set outcome [pair_outcome $first $second]
        set unflagged 0.0
        set covered 0.0
        set silent_count 0
        foreach event [list $first $second] {
            if {[silent $event]} { incr silent_count }
            if {[dict get $event fate] ne "read"} { continue }
            if {[dict get $event size] == 2} {
                set error [expr {100.0 * abs([dict get $event level] - [dict get $event edge_alone]) / $full_scale_mv}]
            } else {
                set error [expr {abs([error_pct $event])}]
            }
            if {[flagged $event]} {
                set covered [expr {max($covered, $error)}]
            } else {
                set unflagged [expr {max($unflagged, $error)}]
            }
            if {[dict get $event size] == 2} { break }
        }
        if {[llength $bands] > 0 && [lindex $bands end 2] eq $outcome} {
            lassign [lindex $bands end] from - - worst_unflagged worst_covered silent_before
            lset bands end [list $from $spacing $outcome [expr {max($worst_unflagged, $unflagged)}] \
                [expr {max($worst_covered, $covered)}] [expr {$silent_before + $silent_count}]]
        } else {
            lappend bands [list $spacing $spacing $outcome $unflagged $covered $silent_count]
        }
    }
    return $bands
}

proc pairs {} {
    global build pair_charges
    set spacings [pair_spacings]
    set jobs {}
    foreach order [list $pair_charges [lreverse $pair_charges]] {
        lassign $order first second
        set stimulus ""
        foreach spacing $spacings {
            append stimulus [format "reset\ncharge %.3f\nwait %.4f\ncharge %.3f\ndrain\n" $first \
                [expr {$spacing - 0.02}] $second]
        }
        lappend jobs [list pairs_[expr {int($first)}]_[expr {int($second)}] $stimulus [expr {2 * [llength $spacings]}]]
    }
    set results [run_records $jobs]

    set failed 0
    dict for {tag result} $results {
        lassign $result events failures
        set pairs {}
        foreach {first second} $events { lappend pairs [list $first $second] }
        set table [open [file join $build $tag.txt] w]
        puts $table "# spacing_us first_fate first_error_pct second_fate second_error_pct outcome"
        foreach spacing $spacings pair $pairs {
            lassign $pair first second
            puts $table [format "%.1f %s %.3f %s %.3f {%s}" $spacing [dict get $first fate] [error_pct $first] \
                [dict get $second fate] [error_pct $second] [pair_outcome $first $second]]
        }
        close $table
        puts "$tag: sequencer bench failures $failures"
        set silent_total 0
        foreach band [pair_bands $spacings $pairs] {
            lassign $band from to outcome unflagged covered silent_count
            puts [format "  %.1f to %.1f us: %s; worst error %.2f %% of full scale unflagged, %.2f %% flagged,\
                %d silent" $from $to $outcome $unflagged $covered $silent_count]
            incr silent_total $silent_count
        }
        if {$failures > 0 || $silent_total > 0} { set failed 1 }
    }
    return $failed
}

# RECOVERY: 15 FC AT A DELAY AFTER 100 FC, EACH TRIAL AFTER A RESET
proc recovery_delays {} {
    set delays {}
    for {set delay 1} {$delay <= 40} {incr delay} { lappend delays [expr {double($delay)}] }
    return [concat $delays {45.0 50.0 60.0 80.0 100.0 150.0 200.0 300.0 400.0}]
}

# The shortest delay from which every later delay reads unflagged within the tolerance, or "none"
proc recovery_time {delays events} {
    global tolerance_mv
    set time none
    foreach delay [lreverse $delays] event [lreverse $events] {
        if {![clean $event] || abs([dict get $event level] - [dict get $event alone]) > $tolerance_mv} { break }
        set time $delay
    }
    return $time
}

proc recovery {} {
    global build
    set delays [recovery_delays]
    set half [expr {[llength $delays] / 2}]
    set jobs {}
    foreach part [list [lrange $delays 0 [expr {$half - 1}]] [lrange $delays $half end]] tag {recovery_early recovery_late} {
        set stimulus ""
        foreach delay $part {
            append stimulus [format "reset\ncharge 100\nwait %.4f\ncharge 15\ndrain\n" [expr {$delay - 0.02}]]
        }
        lappend jobs [list $tag $stimulus [expr {2 * [llength $part]}]]
    }
    set results [run_records $jobs]

    set events {}
    set failures 0
    foreach tag {recovery_early recovery_late} {
        lassign [dict get $results $tag] part part_failures
        foreach {overload event} $part { lappend events $event }
        incr failures $part_failures
    }
    set table [open [file join $build recovery.txt] w]
    puts $table "# delay_us fate pileup overload error_pct"
    set silent_count 0
    foreach delay $delays event $events {
        puts $table [format "%.0f %s %d %d %.3f" $delay [dict get $event fate] [dict get $event pileup] \
            [dict get $event overload] [error_pct $event]]
        if {[silent $event]} { incr silent_count }
    }
    close $table
    puts "recovery: sequencer bench failures $failures, $silent_count silent errors"
    foreach delay $delays event $events {
        set flags {}
        if {[dict get $event pileup]} { lappend flags pileup }
        if {[dict get $event overload]} { lappend flags overload }
        puts [format "  15 fC %3.0f us after 100 fC: %s%s, error %.2f %% of full scale" $delay \
            [dict get $event fate] [expr {[llength $flags] ? " with [join $flags { and }]" : ""}] [error_pct $event]]
    }
    puts "recovery time: [recovery_time $delays $events] us"
    expr {$failures > 0 || $silent_count > 0}
}

# RATE: POISSON ARRIVALS OF 4.8 FC FROM A FIXED SEED
set rate_charge_fc 4.8
set rate_events 1000
set rate_seed 1
set scan_kcps {12.0 15.0 18.0 21.0 24.0}
set multiples {1 2 3 4 5}

# Poisson spacings in us for count events at rate_kcps, from Tcl's own generator with a fixed seed
proc poisson_stimulus {rate_kcps count seed charge_fc} {
    expr {srand($seed)}
    set stimulus "reset\n"
    for {set index 0} {$index < $count} {incr index} {
        append stimulus "charge $charge_fc\n"
        set spacing [expr {-log(1.0 - rand()) * 1000.0 / $rate_kcps}]
        append stimulus [format "wait %.4f\n" [expr {max(0.0, $spacing - 0.02)}]]
    }
    append stimulus "drain\n"
}

proc rate_figures {events} {
    set clean_count 0
    set silent_count 0
    set merged 0
    set lost 0
    foreach event $events {
        if {[clean $event]} { incr clean_count }
        if {[silent $event]} { incr silent_count }
        if {[dict get $event size] > 1} { incr merged }
        if {[dict get $event fate] eq "lost"} { incr lost }
    }
    set count [llength $events]
    list [expr {100.0 * $clean_count / $count}] $silent_count [expr {100.0 * $merged / $count}] \
        [expr {100.0 * $lost / $count}]
}

# Rate at which the clean share falls through the wanted percentage, by linear interpolation between the
# scanned rates that bracket it, taken in rising order of rate
proc rate_at {points wanted} {
    set points [lsort -real -index 0 $points]
    foreach point [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $point rate1 share1
        lassign $next rate2 share2
        if {$share1 >= $wanted && $share2 < $wanted} {
            return [expr {$rate1 + ($share1 - $wanted) / ($share1 - $share2) * ($rate2 - $rate1)}]
        }
    }
    error "no scanned rates bracket $wanted %"
}

proc run_rates {rates prefix} {
    global rate_charge_fc rate_events rate_seed
    set jobs {}
    foreach rate $rates {
        lappend jobs [list [format "%s_%.1f" $prefix $rate] \
            [poisson_stimulus $rate $rate_events $rate_seed $rate_charge_fc] $rate_events]
    }
    run_records $jobs
}

proc rate {} {
    global scan_kcps multiples rate_events rate_charge_fc
    set failed 0
    set points {}
    dict for {tag result} [run_rates $scan_kcps scan] {
        lassign $result events failures
        lassign [rate_figures $events] clean_pct silent_count merged_pct lost_pct
        set rate [lindex [split $tag _] end]
        lappend points [list $rate $clean_pct]
        puts [format "%5.1f kcps: %.1f %% read alone without a flag, %.1f %% on a shared edge, %.1f %% lost,\
            %d silent errors, sequencer bench failures %d" $rate $clean_pct $merged_pct $lost_pct $silent_count $failures]
        if {$failures > 0 || $silent_count > 0} { set failed 1 }
    }
    if {[catch {rate_at $points 90.0} ninety]} { fail $ninety }
    puts [format "rate at which 90 %% of %.1f fC events read alone without a flag: %.1f kcps" $rate_charge_fc $ninety]

    set rates [lmap multiple $multiples {expr {$multiple * $ninety}}]
    dict for {tag result} [run_rates $rates multiple] {
        lassign $result events failures
        lassign [rate_figures $events] clean_pct silent_count merged_pct lost_pct
        puts [format "%5.1f kcps: %.1f %% read alone without a flag, %d silent errors, sequencer bench failures %d" \
            [lindex [split $tag _] end] $clean_pct $silent_count $failures]
        if {$failures > 0 || $silent_count > 0} { set failed 1 }
    }
    return $failed
}

# TRANSFER: 0.5 TO 40 FC IN 0.5 FC STEPS AT EACH CORNER'S PARAMETERS
proc transfer {run} {
    global build model_sources
    file mkdir $build
    foreach corner {typical slow_cold fast_hot} {
        set folder [file join $run spec model $corner]
        if {![file readable [file join $folder model_parameters.svh]]} { fail "no model parameters in $folder" }
        set binary [file join $build transfer_$corner.vvp]
        exec iverilog -g2012 -DMODEL_PARAMETERS -DCHARGE_STEP_FC=0.5 -DCHARGE_COUNT=80 -I $folder -o $binary \
            {*}$model_sources benches/model_bench.sv
        set points {}
        foreach {- charge level} [regexp -all -inline -line {^level (\S+) (\S+)$} [exec vvp -n $binary]] {
            lappend points [list $charge $level]
        }
        if {[llength $points] != 80} { fail "$corner: the model printed [llength $points] levels of 80" }

        set table [open [file join $build transfer_$corner.txt] w]
        foreach point $points { puts $table $point }
        close $table

        # the line over the specified range, 1 to 30 fC, and the deviation from it over the whole record
        set inside {}
        foreach point $points {
            if {[lindex $point 0] >= 1.0 && [lindex $point 0] <= 30.0} { lappend inside $point }
        }
        lassign [fit_line $inside] gain offset
        set full_scale [expr {30.0 * $gain + $offset}]
        set worst_outside 0.0
        foreach point $points {
            lassign $point charge level
            set deviation [expr {abs($level - ($gain * $charge + $offset))}]
            if {$charge > 30.0 && $deviation > $worst_outside} { set worst_outside $deviation }
        }
        puts [format "%-10s gain %.3f mV/fC, nonlinearity %.3f %% of %.1f mV over 1 to 30 fC,\
            worst deviation above 30 fC %.2f mV, 0.5 fC %.2f mV, 40 fC %.1f mV" $corner $gain \
            [nonlinearity $inside $gain $offset] $full_scale $worst_outside [lindex $points 0 1] [lindex $points end 1]]
    }
}

if {[info script] eq $::argv0} {
    set started [clock seconds]
    switch -- [lindex $argv 0] {
        transfer {
            if {[llength $argv] != 2} { fail "usage: model_records.tcl transfer MODEL_RUN" }
            transfer [lindex $argv 1]
            set failed 0
        }
        pairs { set failed [pairs] }
        recovery { set failed [recovery] }
        rate { set failed [rate] }
        default { fail "usage: model_records.tcl transfer MODEL_RUN | pairs | recovery | rate" }
    }
    puts "# the record ran in [expr {[clock seconds] - $started}] s"
    if {$failed} { fail "the record has silent errors or sequencer bench failures" }
}
