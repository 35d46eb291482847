# Known answers for the stability bench's crossover and phase margin.
# The answers were solved separately in closed form: |T| = 1 as a polynomial in f^2, then the phase by arctangents.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches stability.tcl]
set passed 0
set failed 0

proc case_path {name} {
    global root
    file join $root tests cases stability_$name.dat
}

proc verdict {ok name detail} {
    global passed failed
    if {$ok} { incr passed; set word pass } else { incr failed; set word FAIL }
    puts "$word $name: $detail"
}

# Crossover within 1% and margin within 0.2 deg, so a factor of 2 in frequency or a sign slip shows
proc expect {name wanted_hz wanted_deg} {
    if {[catch {loop_margin [read_loop_table [case_path $name]]} result]} {
        verdict 0 $name "error: $result"
        return
    }
    set hz [dict get $result crossover_hz]
    set deg [dict get $result margin_deg]
    set ok [expr {abs($deg - $wanted_deg) < 0.2
        && ($wanted_hz == 0 ? $hz == 0 : abs($hz / $wanted_hz - 1) < 0.01)}]
    verdict $ok $name "wanted $wanted_hz Hz $wanted_deg deg, got $hz Hz $deg deg"
}

proc expect_error {name} {
    set code [catch {loop_margin [read_loop_table [case_path $name]]} result]
    verdict [expr {$code != 0}] $name "wanted an error, got: $result"
}

proc expect_worst {names wanted_name wanted_deg} {
    set results {}
    foreach name $names {
        lappend results [list $name [loop_margin [read_loop_table [case_path $name]]]]
    }
    lassign [worst_margin $results] name result
    set deg [dict get $result margin_deg]
    verdict [expr {$name eq $wanted_name && abs($deg - $wanted_deg) < 0.2}] "worst of $names" \
        "wanted $wanted_name $wanted_deg deg, got $name $deg deg"
}

# CASES
expect two_pole_60 866025 60.0662
expect two_pole_20 373056 22.0579
expect type2_zero 12.841 51.3545
expect type2_lag 1013.25 88.5148

# no crossover: stable, and said so
expect below_one 0 180
set result [loop_margin [read_loop_table [case_path below_one]]]
verdict [string match "*no crossover*" [dict get $result note]] "below_one note" [dict get $result note]

expect_worst {two_pole_60 two_pole_20} two_pole_20 22.0579
expect_worst {two_pole_20 two_pole_60} two_pole_20 22.0579

expect_error short_sweep
expect_error garbled
expect_error missing

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
