set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
set passed 0
set failed 0

proc verdict {ok name detail} {
    global passed failed
    if {$ok} { incr passed; set word pass } else { incr failed; set word FAIL }
    puts "$word $name: $detail"
}

proc near {value wanted tolerance} {
    expr {[string is double -strict $value] && abs($value - $wanted) <= $tolerance}
}

proc expect_error {name script} {
    set code [catch {uplevel 1 $script} result]
    verdict [expr {$code != 0}] $name "wanted an error, got: $result"
}

proc case_path {name} {
    global root
    file join $root tests cases $name
}

# SYNTHETIC FRONT END
# Each waveform is built from the quantities that the fit returns, so the fit must give back what went in.
# CSA of the given gain on a 0.3 V baseline, 20 ns events of 3, 30 and 150 fC at 2, 30 and 70 us, an
# exponential return for the small event and a constant slew of 0.7 mV/us once the large one is on, a 1.5 V
# ceiling that the overload passes at any gain. A ramp of 70 mV/us from 45 to 53 us trips an overload
# comparator at 0.6 V above the baseline, which releases at 0.3 V, acts 80 ns late and adds 30 mV/us to the
# return while its output is high.
# The shaper is an ideal CR-RC2 and the trigger stage an ideal CR-RC, both from the middle of the event. The
# trigger rises 40 ns after the fast stage passes vth and falls 40 ns after it passes vth + 2 mV.
proc ramp {time start} {
    expr {$time < $start ? 0.0 : ($time > $start + 20e-9 ? 1.0 : ($time - $start) / 20e-9)}
}

proc synthetic_front {csa_gain shaper_gain} {
    set base 0.3
    set vbl 0.7
    set vth [expr {$vbl - 0.011}]
    set table {}
    set small [expr {3 * $csa_gain}]
    set large [expr {30 * $csa_gain}]
    set decision 0
    set history {}
    set over_decision 0
    set over_history {}
    set over 0
    set excursion 0.0
    set last_inputs 0.0
    for {set step 0} {$step <= 14600} {incr step} {
        set time [expr {$step * 5e-9}]

        if {$time < 30e-6} {
            set excursion [expr {$small * [ramp $time 2e-6] * exp(-max(0.0, $time - 2.02e-6) / 80e-6)}]
        } else {
            # charge in this step, the constant return and the switched one
            set inputs [expr {$large * [ramp $time 30e-6] + 1.6 * [ramp $time 70e-6]
                + 70e3 * min(8e-6, max(0.0, $time - 45e-6))}]
            set excursion [expr {$excursion + $inputs - $last_inputs - 5e-9 * (700.0 + 30e3 * $over)}]
            set last_inputs $inputs
        }
        set csa [expr {$base + min($excursion, 1.5)}]

        if {!$over_decision && $csa - $base > 0.6} { set over_decision 1 }
        if {$over_decision && $csa - $base < 0.3} { set over_decision 0 }
        lappend over_history $over_decision
        set over [expr {[llength $over_history] > 16 ? [lindex $over_history end-16] : 0}]

        set shaped $vbl
        set fast [expr {$vbl - 0.5e-3}]
        foreach {start charge} {2.01e-6 3 30.01e-6 30 70.01e-6 150} {
            if {$time <= $start} { continue }
            set x [expr {($time - $start) / 0.5e-6}]
            set shaped [expr {$shaped + $shaper_gain * $charge * $csa_gain * $x * $x / 2.0 * exp(-$x)}]
            set x [expr {($time - $start) / 0.1e-6}]
            set fast [expr {$fast - 6.0 * $charge * $csa_gain * $x * exp(-$x)}]
        }
        set shaped [expr {min($shaped, 2.3)}]
        set fast [expr {max($fast, 0.02)}]

        if {!$decision && $fast < $vth} { set decision 1 }
        if {$decision && $fast > $vth + 2e-3} { set decision 0 }
        lappend history $decision
        set trigger [expr {[llength $history] > 8 ? [lindex $history end-8] * 1.2 : 0.0}]

        lappend table [list $time $csa $shaped $fast $trigger $vbl $vth [expr {$over * 1.2}]]
    }
    return $table
}

# SYNTHETIC PEAK DETECTOR
# Input as in the bench; the read output tracks it 2 mV low and 50 ns late, rises in peak mode from 2.8 us by
# 1.01 times its input, steps by -0.5 mV into hold at 4.9 us and then falls at 20 uV/us. The read buffer
# overshoots the hold step by 3 mV and settles with 90 ns, so a pedestal read 200 ns after the edge is
# 0.3 mV wrong. Follower 0.98, +0.7 V.
proc shaped_input {time} {
    if {$time < 0.5e-6} { return 0.7 }
    if {$time < 1.0e-6} { return [expr {0.7 + 0.2e6 * ($time - 0.5e-6)}] }
    if {$time < 1.5e-6} { return 0.8 }
    if {$time < 2.0e-6} { return [expr {0.8 - 0.2e6 * ($time - 1.5e-6)}] }
    if {$time < 2.5e-6} { return 0.7 }
    set x [expr {($time - 2.5e-6) / 0.47e-6}]
    expr {0.7 + 0.25 * $x * $x / 4.0 * exp(2.0 - $x)}
}

proc synthetic_hold {} {
    set table {}
    set highest -1e9
    for {set step 0} {$step <= 1500} {incr step} {
        set time [expr {$step * 5e-9}]
        set input [shaped_input $time]
        set following [expr {[shaped_input [expr {max(0.0, $time - 50e-9)}]] - 2e-3}]
        if {$time < 2.8e-6} {
            set held $following
            set start $held
        } elseif {$time < 4.9e-6} {
            set highest [expr {max($highest, $following)}]
            set held [expr {$start + 1.01 * ($highest - $start)}]
            set peak $held
        } else {
            set held [expr {$peak - 0.5e-3 - 20.0 * ($time - 4.9e-6) + 3e-3 * exp(-($time - 4.9e-6) / 90e-9)}]
        }
        lappend table [list $time $input $held [expr {0.98 * $held + 0.7}]]
    }
    return $table
}

# WAVEFORM MEASURES
set table {{0 0 1} {1e-6 1 -1} {2e-6 3 -1} {3e-6 2 1}}
verdict [near [value_at $table 1 1.5e-6] 2.0 1e-12] "value_at between rows" [value_at $table 1 1.5e-6]
verdict [near [crossing $table 1 2.5 rising 0 3e-6] 1.75e-6 1e-15] "crossing rising" [crossing $table 1 2.5 rising 0 3e-6]
verdict [near [crossing $table 1 2.5 falling 0 3e-6] 2.5e-6 1e-15] "crossing falling" [crossing $table 1 2.5 falling 0 3e-6]
verdict [near [crossing $table 2 0 rising 1.5e-6 3e-6] 2.5e-6 1e-15] "crossing from a start" [crossing $table 2 0 rising 1.5e-6 3e-6]
lassign [extreme $table 1 max 0 3e-6] time value
verdict [expr {[near $time 2e-6 1e-15] && [near $value 3 0]}] "extreme max" "$time $value"
lassign [extreme $table 2 min 0 3e-6] time value
verdict [expr {[near $time 1e-6 1e-15] && [near $value -1 0]}] "extreme min, first of equals" "$time $value"
verdict [near [crossing $table 2 0.0 rising 1.5e-6 3e-6] 2.5e-6 1e-15] "crossing of a real level" [crossing $table 2 0.0 rising 1.5e-6 3e-6]
expect_error "value_at outside" { value_at $table 1 4e-6 }
expect_error "no crossing" { crossing $table 1 5 rising 0 3e-6 }
expect_error "bad direction" { crossing $table 1 2 up 0 3e-6 }
expect_error "extreme of an empty window" { extreme $table 1 max 4e-6 5e-6 }

set tau [decay_time_constant 8e-6 [expr {0.03 * exp(-8.0 / 80)}] 28e-6 [expr {0.03 * exp(-28.0 / 80)}]]
verdict [near $tau 80e-6 1e-12] "decay time constant" $tau
set tau [decay_time_constant 28e-6 [expr {0.03 * exp(-28.0 / 80)}] 8e-6 [expr {0.03 * exp(-8.0 / 80)}]]
verdict [near $tau 80e-6 1e-12] "decay time constant, later point first" $tau
expect_error "rising excursion" { decay_time_constant 8e-6 0.02 28e-6 0.03 }
expect_error "negative excursion" { decay_time_constant 8e-6 0.02 28e-6 -0.01 }

# FILES
set table [read_wrdata [case_path model_wrdata.dat] 2]
lassign [lindex $table 2] time first second
verdict [expr {[llength $table] == 4 && [near $time 1e-8 1e-20] && [near $first 0.5 0] && [near $second 1.5 0]}] \
    "read_wrdata" [lindex $table 2]
expect_error "read_wrdata garbled" { read_wrdata [case_path model_wrdata_garbled.dat] 2 }
expect_error "read_wrdata short row" { read_wrdata [case_path model_wrdata_short.dat] 2 }
expect_error "read_wrdata time going back" { read_wrdata [case_path model_wrdata_back.dat] 2 }
expect_error "read_wrdata missing" { read_wrdata [case_path model_wrdata_missing.dat] 2 }

set levels [read_levels [read_text [case_path model_levels.txt]]]
verdict [expr {[dict size $levels] == 6 && [dict get $levels 20.0] == 400.0}] "read_levels" $levels
expect_error "read_levels garbled" { read_levels [read_text [case_path model_levels_garbled.txt]] }
expect_error "read_levels twice" { read_levels "level 20 400\nlevel 20 401" }
expect_error "read_levels empty" { read_levels "" }

set figures [read_figures "leakage_na = 1.002\nx = 3" leakage_na]
verdict [near [dict get $figures leakage_na] 1.002 1e-12] "read_figures" $figures
expect_error "read_figures missing" { read_figures "x = 3" leakage_na }
expect_error "read_figures not a number" { read_figures "leakage_na = nan" leakage_na }
expect_error "read_figures twice" { read_figures "leakage_na = 1\nleakage_na = 1" leakage_na }

# SLOPE AND AGREEMENT
verdict [near [slope $levels] 20.0 1e-9] "slope" [slope $levels]
set reversed [dict create {*}[lreverse [concat {*}[lmap {charge level} $levels {list $level $charge}]]]]
verdict [near [slope $reversed] 20.0 1e-9] "slope, charges in falling order" [slope $reversed]
verdict [near [slope {1.0 10.0 30.0 300.0}] 10.0 1e-9] "slope, half" [slope {1.0 10.0 30.0 300.0}]
expect_error "slope of one point" { slope {20.0 400.0} }
verdict [near [agreement_pct 392.0 400.0] 2.0 1e-9] "agreement, model low" [agreement_pct 392.0 400.0]
verdict [near [agreement_pct 408.0 400.0] 2.0 1e-9] "agreement, model high" [agreement_pct 408.0 400.0]
verdict [near [agreement_pct 400.0 392.0] 2.0408 1e-4] "agreement, on the transistor level" [agreement_pct 400.0 392.0]
expect_error "agreement on zero" { agreement_pct 400.0 0.0 }
expect_error "agreement on text" { agreement_pct 400.0 abc }

# FRONT-END FIT
foreach {name csa_gain} {front 0.01 front_half 0.005} {
    set fit [fit_front [synthetic_front $csa_gain 8.0] 3 30 1.2]
    set checks [list \
        csa_gain_v_per_fc $csa_gain [expr {0.003 * $csa_gain}] csa_baseline_v 0.3 1e-6 \
        csa_return_tau_us 80.0 0.1 csa_return_slew_v_per_us 0.7e-3 1e-6 csa_ceiling_v 1.5 1e-6 \
        shaper_gain 8.0 0.02 shaper_tau_ns 500.0 3.0 shaper_offset_v 0.0 1e-6 shaper_ceiling_v 2.3 1e-6 \
        trigger_gain 6.0 0.02 trigger_tau_ns 100.0 3.0 trigger_offset_v -0.5e-3 1e-6 trigger_floor_v 0.02 1e-6 \
        trigger_threshold_v 0.011 1e-9 trigger_delay_ns 40.0 5.0 trigger_hysteresis_v 2e-3 0.3e-3 \
        overload_trip_v 0.6 2e-3 overload_release_v 0.3 2e-3 overload_delay_ns 80.0 6.0 \
        csa_overload_slew_v_per_us 30e-3 0.5e-3]
    set wrong {}
    foreach {parameter wanted tolerance} $checks {
        if {![near [dict get $fit $parameter] $wanted $tolerance]} {
            lappend wrong "$parameter [dict get $fit $parameter], wanted $wanted"
        }
    }
    verdict [expr {[llength $wrong] == 0}] "fit_front $name" [expr {$wrong eq "" ? "all within tolerance" : $wrong}]
}
set fit [fit_front [synthetic_front 0.01 8.0] 6 60 1.2]
verdict [near [dict get $fit csa_gain_v_per_fc] 0.005 15e-6] "fit_front, charges doubled" [dict get $fit csa_gain_v_per_fc]
expect_error "fit_front on a short run" { fit_front [lrange [synthetic_front 0.01 8.0] 0 8000] 3 30 1.2 }
expect_error "fit_front with no event" { fit_front [lmap row [synthetic_front 0.01 8.0] {lreplace $row 1 1 0.3}] 3 30 1.2 }
expect_error "fit_front with over never high" { fit_front [lmap row [synthetic_front 0.01 8.0] {lreplace $row 7 7 0.0}] 3 30 1.2 }
expect_error "fit_front with over always high" { fit_front [lmap row [synthetic_front 0.01 8.0] {lreplace $row 7 7 1.2}] 3 30 1.2 }

# PEAK DETECTOR FIT
set fit [fit_hold [synthetic_hold] 0.2 2.8 4.9]
set wrong {}
foreach {parameter wanted tolerance} {hold_offset_v -2e-3 1e-6 hold_lag_ns 50.0 0.5 hold_peak_gain 1.01 5e-4
    hold_pedestal_v -0.5e-3 2e-5 hold_droop_v_per_us 2e-5 1e-7 buffer_gain 0.98 1e-6 buffer_offset_v 0.7 1e-6} {
    if {![near [dict get $fit $parameter] $wanted $tolerance]} {
        lappend wrong "$parameter [dict get $fit $parameter], wanted $wanted"
    }
}
verdict [expr {[llength $wrong] == 0}] "fit_hold" [expr {$wrong eq "" ? "all within tolerance" : $wrong}]
expect_error "fit_hold with a flat input" {
    fit_hold [lmap row [synthetic_hold] {list [lindex $row 0] 0.7 0.698 1.384}] 0.2 2.8 4.9
}

# PARAMETER FILE
set text [parameter_text {csa_gain_v_per_fc 0.0098 shaper_gain 7.65}]
verdict [expr {$text eq "    .csa_gain_v_per_fc(0.0098),\n    .shaper_gain(7.65)\n"}] "parameter_text" $text
expect_error "parameter_text with text" { parameter_text {shaper_gain high} }

# RECORD TABLES
# The records script is sourced for its procedures; its own fail is kept apart from the bench's.
rename fail bench_fail
source [file join $root benches model_records.tcl]
rename fail records_fail
rename bench_fail fail

proc event_line {index fate size level alone edge_alone pileup overload} {
    format "event %d %.4f 15.000 %s %d %.3f %.3f %.3f %d %d" $index [expr {10.0 * $index}] $fate $size $level \
        $alone $edge_alone $pileup $overload
}

set text "# gain 20.2 mV/fC\n[event_line 0 read 1 310 300 300 0 0]\n[event_line 1 lost 1 0 300 300 0 0]\nfailures = 0\n"
lassign [read_events $text 2] events failures
verdict [expr {[llength $events] == 2 && $failures == 0 && [dict get [lindex $events 0] level] == 310.0 &&
    [dict get [lindex $events 1] fate] eq "lost"}] "read_events" $events
expect_error "read_events, count" { read_events $text 3 }
expect_error "read_events, no failures line" { read_events [string map {"failures = 0" ""} $text] 2 }
expect_error "read_events, short line" { read_events "event 0 1.0 15 read 1 300\nfailures = 0" 1 }
expect_error "read_events, unknown fate" { read_events "[event_line 0 kept 1 300 300 300 0 0]\nfailures = 0" 1 }
expect_error "read_events, garbled number" { read_events "[string map {310.000 3l0} [event_line 0 read 1 310 300 300 0 0]]\nfailures = 0" 1 }

set cases [list \
    "unflagged, 13 mV high" [dict create fate read size 1 level 313.0 alone 300.0 edge_alone 300.0 pileup 0 overload 0] 1 \
    "unflagged, 13 mV low" [dict create fate read size 1 level 287.0 alone 300.0 edge_alone 300.0 pileup 0 overload 0] 1 \
    "unflagged, 11 mV high" [dict create fate read size 1 level 311.0 alone 300.0 edge_alone 300.0 pileup 0 overload 0] 0 \
    "pileup, 60 mV high" [dict create fate read size 1 level 360.0 alone 300.0 edge_alone 300.0 pileup 1 overload 0] 0 \
    "overload, 60 mV low" [dict create fate read size 1 level 240.0 alone 300.0 edge_alone 300.0 pileup 0 overload 1] 0 \
    "shared edge, against the pair" [dict create fate read size 2 level 400.0 alone 300.0 edge_alone 395.0 pileup 0 overload 0] 0 \
    "no edge" [dict create fate unseen size 0 level 0.0 alone 300.0 edge_alone 0.0 pileup 0 overload 0] 1 \
    "lost" [dict create fate lost size 1 level 0.0 alone 300.0 edge_alone 300.0 pileup 0 overload 0] 0]
foreach {name event wanted} $cases {
    verdict [expr {[silent $event] == $wanted}] "silent, $name" [silent $event]
}
set event [dict create fate read size 1 level 306.0 alone 300.0 edge_alone 300.0 pileup 0 overload 0]
verdict [near [error_pct $event] 1.0 1e-9] "error_pct, high" [error_pct $event]
dict set event level 288.0
verdict [near [error_pct $event] -2.0 1e-9] "error_pct, low" [error_pct $event]

verdict [near [rate_at {{10.0 95.0} {20.0 85.0} {30.0 70.0}} 90.0] 15.0 1e-9] "rate_at" \
    [rate_at {{10.0 95.0} {20.0 85.0} {30.0 70.0}} 90.0]
verdict [near [rate_at {{30.0 70.0} {20.0 85.0} {10.0 95.0}} 90.0] 15.0 1e-9] "rate_at, falling order" \
    [rate_at {{30.0 70.0} {20.0 85.0} {10.0 95.0}} 90.0]
expect_error "rate_at, not bracketed" { rate_at {{10.0 85.0} {20.0 80.0}} 90.0 }

set good [dict create fate read size 1 level 300.0 alone 300.0 edge_alone 300.0 pileup 0 overload 0]
set overloaded [dict replace $good overload 1]
set low [dict replace $good level 280.0]
verdict [expr {[recovery_time {1 2 3 4} [list $good $overloaded $low $good]] == 4}] "recovery_time, last only" \
    [recovery_time {1 2 3 4} [list $good $overloaded $low $good]]
verdict [expr {[recovery_time {1 2 3 4} [list $overloaded $good $good $good]] == 2}] "recovery_time" \
    [recovery_time {1 2 3 4} [list $overloaded $good $good $good]]
verdict [expr {[recovery_time {1 2 3 4} [list $good $good $good $low]] eq "none"}] "recovery_time, never" \
    [recovery_time {1 2 3 4} [list $good $good $good $low]]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
