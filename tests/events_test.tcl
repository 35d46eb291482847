# Known answers for the flag benches' judge, on waveforms written here.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build events_test]
file mkdir $work
set passed 0
set failed 0

# A waveform at 0.1 us steps: out rests at 1.7 V and each readout is a 0.5 us strobe with its level and flags.
# Each readout is {start_us level_mv flags}, flags a string of p (pileup), o (overload), l (lost).
proc waveform {name readouts {columns {time v(out) v(strobe) v(pileup) v(overload) v(lost)}} {flag_level 1.08}} {
    global work
    set path [file join $work $name.dat]
    set handle [open $path w]
    puts $handle " [join $columns {  }]"
    for {set step 0} {$step <= 1000} {incr step} {
        set t [expr {$step * 0.1}]
        set out 1.7
        set strobe 0.0
        set pileup 0.0
        set overload 0.0
        set lost 0.0
        foreach readout $readouts {
            lassign $readout start level flags
            if {$t >= $start - 0.05 && $t < $start + 0.45} {
                set out [expr {1.7 + $level / 1000.0}]
                set strobe 1.2
                if {[string first p $flags] >= 0} { set pileup $flag_level }
                if {[string first o $flags] >= 0} { set overload $flag_level }
                if {[string first l $flags] >= 0} { set lost $flag_level }
            }
        }
        set values [list [expr {$t * 1e-6}] $out $strobe $pileup $overload $lost]
        puts $handle " [join [lrange $values 0 [expr {[llength $columns] - 1}]] {  }]"
    }
    close $handle
    return $path
}

proc run_events {path arguments} {
    global root
    set code [catch {exec tclsh [file join $root benches events.tcl] $path {*}$arguments 2>@1} output]
    return [list $code $output]
}

# wanted is a list of figure value pairs, or "error"
proc expect {name path arguments wanted} {
    global passed failed
    lassign [run_events $path $arguments] code output
    if {$wanted eq "error"} {
        set ok [expr {$code != 0}]
    } else {
        set ok [expr {$code == 0}]
        foreach {figure value} $wanted {
            if {![regexp -line "^$figure = (\\S+)\$" $output -> got] || abs($got - $value) > 1e-6} { set ok 0 }
        }
    }
    if {$ok} { incr passed; set verdict pass } else { incr failed; set verdict FAIL }
    puts "$verdict $name: wanted $wanted"
    if {!$ok} { puts $output }
}

set singles {ref:10e-6:15 20e-6:100 30e-6:15 40e-6:15}
set recovery {--recovery 20e-6 15}

# SINGLE EVENTS AFTER AN OVERLOAD
set path [waveform good {{12 300 {}} {22 1900 o} {32 305 {}} {42 290 {}}}]
expect good $path [concat $recovery $singles] {silent_wrong 0 correct 2 flagged 1 readouts 4 recovery_us 10}

set path [waveform low_unflagged {{12 300 {}} {22 1900 o} {32 250 {}} {42 300 {}}}]
expect low_unflagged $path [concat $recovery $singles] {silent_wrong 1 correct 1 flagged 1 recovery_us 20}

set path [waveform low_flagged {{12 300 {}} {22 1900 o} {32 250 o} {42 300 {}}}]
expect low_flagged $path [concat $recovery $singles] {silent_wrong 0 flagged 2 recovery_us 20}

set path [waveform twice {{12 300 {}} {22 1900 o} {32 600 {}} {42 300 {}}}]
expect twice $path $singles {silent_wrong 1 correct 1}

set path [waveform half {{12 300 {}} {22 1900 o} {32 150 {}} {42 300 {}}}]
expect half $path $singles {silent_wrong 1 correct 1}

set path [waveform sign {{12 300 {}} {22 1900 o} {32 -300 {}} {42 300 {}}}]
expect sign $path $singles {silent_wrong 1 correct 1}

set path [waveform overload_unflagged {{12 300 {}} {22 1900 {}} {32 300 {}} {42 300 {}}}]
expect overload_unflagged $path $singles {silent_wrong 1 correct 2}

set path [waveform missing {{12 300 {}} {22 1900 o} {42 300 {}}}]
expect missing $path $singles {silent_wrong 1 correct 1 flagged 1}

set path [waveform missing_lost {{12 300 {}} {22 1900 o} {42 300 l}}]
expect missing_lost $path $singles {silent_wrong 0 correct 1 flagged 2}

set path [waveform extra {{12 300 {}} {22 1900 o} {32 300 {}} {35 300 {}} {42 300 {}}}]
expect extra $path $singles {silent_wrong 1 correct 1 flagged 1}

set path [waveform last_wrong {{12 300 {}} {22 1900 o} {32 300 {}} {42 270 {}}}]
expect last_wrong $path [concat $recovery $singles] {silent_wrong 1 correct 1}
lassign [run_events $path [concat $recovery $singles]] code output
if {$code == 0 && ![regexp -line {^recovery_us} $output]} { incr passed; set verdict pass } else { incr failed; set verdict FAIL }
puts "$verdict last_wrong: no recovery_us when the last event is wrong"

# PAIRS OF UNEQUAL CHARGES IN BOTH ORDERS
set pairs {ref:10e-6:5 ref:20e-6:20 30e-6:20,5 50e-6:5,20}
set path [waveform pairs {{12 100 {}} {22 400 {}} {33 402 {}} {36 97 {}} {53 101 {}} {56 399 {}}}]
expect pairs $path $pairs {silent_wrong 0 correct 4}

set path [waveform pairs_swapped {{12 100 {}} {22 400 {}} {33 100 {}} {36 400 {}} {53 101 {}} {56 399 {}}}]
expect pairs_swapped $path $pairs {silent_wrong 2 correct 2}

set path [waveform pair_piled {{12 100 {}} {22 400 {}} {33 480 p} {53 101 {}} {56 399 {}}}]
expect pair_piled $path $pairs {silent_wrong 0 correct 2 flagged 1}

set path [waveform pair_piled_unflagged {{12 100 {}} {22 400 {}} {33 480 {}} {53 101 {}} {56 399 {}}}]
expect pair_piled_unflagged $path $pairs {silent_wrong 1 correct 2}

# FLAG LEVELS
set path [waveform low_flag_level {{12 300 {}} {22 1900 o} {32 250 o} {42 300 {}}} \
    {time v(out) v(strobe) v(pileup) v(overload) v(lost)} 0.3]
expect low_flag_level $path $singles {silent_wrong 2}

# INPUTS THAT MUST FAIL
set path [waveform no_reference {{12 300 {}} {22 1900 o} {32 300 {}} {42 300 {}}}]
expect no_reference $path {10e-6:15 20e-6:100 30e-6:15 40e-6:15} error
set path [waveform scaled {{12 100 {}} {22 1990 {}} {32 300 {}} {42 330 {}}}]
expect scaled_from_reference $path {ref:10e-6:5 20e-6:100 30e-6:15 40e-6:15} {silent_wrong 1 correct 2}
set path [waveform reference_flagged {{12 300 p} {22 1900 o} {32 300 {}} {42 300 {}}}]
expect reference_flagged $path $singles error
expect out_of_order [file join $work good.dat] {ref:10e-6:15 30e-6:15 20e-6:100} error
expect bad_group [file join $work good.dat] {ref:10e-6:15 20e-6} error
set path [waveform no_overload_column {{12 300 {}} {22 1900 {}} {32 300 {}} {42 300 {}}} \
    {time v(out) v(strobe) v(pileup)}]
expect no_overload_column $path $singles error
set path [file join $work garbled.dat]
set handle [open $path w]
puts $handle " time  v(out)  v(strobe)  v(pileup)  v(overload)  v(lost)\n 0 1.7 0 0 0 nan\n 1e-7 1.7 zero 0 0 0"
close $handle
expect garbled $path $singles error
expect no_such_file [file join $work no_such_file.dat] $singles error

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
