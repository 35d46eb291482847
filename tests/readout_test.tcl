# Known answers for the chain bench's readout.

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0

proc run_readout {root name} {
    set path [file join $root tests cases $name.dat]
    set code [catch {exec tclsh [file join $root benches readout.tcl] $path 5e-6 2 30 15 10 2>@1} output]
    return [list $code $output]
}

proc expect {name wanted} {
    global root passed failed
    lassign [run_readout $root $name] code output
    if {$wanted eq "error"} {
        set ok [expr {$code != 0}]
    } else {
        set ok [expr {$code == 0 && [regexp -line "^events_correct = $wanted\$" $output]}]
    }
    if {$ok} { incr passed; set verdict pass } else { incr failed; set verdict FAIL }
    puts "$verdict $name: wanted $wanted"
}

# Level of one readout, in mV above the baseline
proc expect_level {name index wanted} {
    global root passed failed
    lassign [run_readout $root $name] code output
    set ok [expr {$code == 0 && [regexp -line "^readout_${index}_mv = (\\S+)\$" $output -> level]
        && abs($level - $wanted) < 0.5}]
    if {$ok} { incr passed; set verdict pass } else { incr failed; set verdict FAIL }
    puts "$verdict $name: readout $index wanted $wanted mV"
}

# CASES
expect readout_good 4
expect readout_half 1
expect readout_swapped 0
expect readout_missing 3
expect readout_extra 2
expect readout_sign 0
expect readout_inverted error
expect readout_garbled error
expect no_such_file error
expect_level readout_good 2 600
expect_level readout_half 2 300

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
