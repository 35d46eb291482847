# The synthesised sequencer on XSPICE primitives keeps the RTL's timing: reset windows, peak, hold, pileup,
# overload, readout.

set root [file dirname [file dirname [file normalize [info script]]]]
set logic [file join $root build chain_logic.spice]
if {![file readable $logic]} { puts "missing $logic: run make rtl"; puts "0 passed, 1 failed"; exit 1 }

set work [file join $root build logic_netlist_test]
file mkdir $work
set handle [open [file join $root tests cases logic_events.spice]]
set deck [string map [list @LOGIC@ $logic] [read $handle]]
close $handle
set handle [open [file join $work events.spice] w]
puts $handle $deck
close $handle

cd $work
set code [catch {exec ngspice -b events.spice 2>@1} output]
set passed 0
set failed 0

proc figure {output name} {
    if {[regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value]} { return [expr {$value * 1e6}] }
    return ""
}

proc expect {name low high} {
    global output passed failed
    set value [figure $output $name]
    if {$value ne "" && $value >= $low && $value <= $high} {
        incr passed; puts "pass $name = $value us"
    } else {
        incr failed; puts "FAIL $name = '$value' us, wanted $low to $high"
    }
}

# A logic level found at a set time
proc level {name want} {
    global output passed failed
    set value ""
    if {[regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value] && [string is double -strict $value]
        && ($value > 0.6) == $want} {
        incr passed; puts "pass $name = $value V"
    } else {
        incr failed; puts "FAIL $name = '$value' V, wanted logic $want"
    }
}

# rst_n rises at 5 us; triggers at 260, 263, 263.6 and 275 us
expect csa_reset_us 14.9 15.1
expect csa_fast_us 54.9 55.1
expect peak_a_us 260.1 260.5
expect hold_a_us 262.0 262.5
expect hold_b_us 265.0 265.5
expect strobe_1_us 265.2 265.6
expect read_1_us 265.6 266.0
expect select_b_us 266.0 266.5
# the event at 263.6 us falls on cell B's peak, and its mark shows with cell B once cell A is read
expect pileup_us 266.0 266.5

# Cell B takes the trigger at 300 us and holds 2.3 us later. The trigger at 302.2 us comes two cycles after
# that hold, inside HOLD_GUARD, so cell B is shown piled although no edge fell on its peak. Cell A takes
# that trigger 22 cycles after the previous edge, inside QUIET, and is shown piled after cell B's read.
expect guard_hold_us 302.2 302.5
expect guard_pileup_us 302.4 302.7
level guard_shown_v 1
level guard_pileup_v 1
level quiet_shown_v 0
level quiet_pileup_v 1
level idle_pileup_v 0

# over is high from 320 to 321 us around a trigger at 320.5 us, which cell B takes. Its mark shows once it
# holds and leaves with its read.
level overload_early_v 0
expect overload_us 322.7 323.0
expect overload_read_us 326.5 327.2
if {$code != 0} { incr failed; puts "FAIL ngspice exit code: $output" }

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
