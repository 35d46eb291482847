# Known answers for the stability bench's crossover and phase margin.
# The answers were solved separately: |T| = 1 as a polynomial in f^2 and the phase by arctangents, or for the
# injection floor by bisection on a fine grid.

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
expect injection_floor 820062 64.2508

# the later crossing, near 990 MHz, is listed and does not count
set result [loop_margin [read_loop_table [case_path injection_floor]]]
set later [dict get $result later]
verdict [expr {[llength $later] == 1 && abs([lindex $later 0] / 9.89874e8 - 1) < 0.01}] "injection_floor later" \
    "wanted one later crossing near 9.899e8 Hz, got $later"

# no crossover: stable, and said so
expect below_one 0 180
set result [loop_margin [read_loop_table [case_path below_one]]]
verdict [string match "*no crossover*" [dict get $result note]] "below_one note" [dict get $result note]

expect_worst {two_pole_60 two_pole_20} two_pole_20 22.0579
expect_worst {two_pole_20 two_pole_60} two_pole_20 22.0579

expect_error short_sweep
expect_error garbled
expect_error missing

# LOOP BREAK
proc expect_break {name net side devices wanted} {
    global root
    set path [file join $root tests cases stability_block.spice]
    set code [catch {
        lassign [find_subckt $path pair] ports body
        lindex [break_loop $ports $body pair $net $side $devices {}] 0
    } text]
    if {$wanted eq "error"} {
        verdict [expr {$code != 0}] $name "wanted an error, got: $text"
        return
    }
    set ok [expr {$code == 0}]
    foreach line $wanted {
        if {!$ok || [lsearch -exact [split $text \n] $line] < 0} { set ok 0 }
    }
    verdict $ok $name [expr {$ok ? "[llength $wanted] lines found" : "wanted lines $wanted, got: $text"}]
}

expect_break "break at a driver" s1 drive {xa1} {
    "xa1 vbl s1n s1_drive bias vdd vss opamp" "xr1 s1 s1n vss rppd w=1u l=10u m=1" "c1 s1 vss 10f"
    "vloopbreak s1 s1_drive dc 0 ac 1" "iloopbreak 0 s1 dc 0 ac 0"
}
expect_break "break at a gate" out load {xm3:g} {
    "xm3 out out_load tail tail sg13_hv_pmos w=4u l=1u" "xm2 drive out tail tail sg13_hv_pmos w=4u l=1u"
    "vloopbreak out_load out dc 0 ac 1" "iloopbreak 0 out_load dc 0 ac 0"
}
expect_break "device missing" s1 drive {xa9} error
expect_break "device off the net" out drive {c1} error
expect_break "pin off the net" s1 load {xm2:g} error
expect_break "pin unknown" out load {xm3:q} error
expect_break "every device moved" s1 drive {xa1 xr1 c1} error

# NODE VOLTAGES OF AN OPERATING POINT
# ngspice writes the ASCII raw file of tests/cases/stability_op.sp into a scratch folder, and the short copy
# loses its last value line, as a file cut off while written.
set scratch [file join $root build stability_test]
file mkdir $scratch
foreach name {op op_short} { file delete [file join $scratch stability_$name.raw] }
set env(SPICE_ASCIIRAWFILE) 1
if {[catch {exec ngspice -b -D rawfile=[file join $scratch stability_op.raw] [file join $root tests cases stability_op.sp]} message]} {
    verdict 0 "raw file" "ngspice failed: $message"
} else {
    set handle [open [file join $scratch stability_op.raw]]
    set lines [split [string trimright [read $handle]] "\n"]
    close $handle
    set handle [open [file join $scratch stability_op_short.raw] w]
    puts -nonewline $handle [join [lrange $lines 0 end-1] "\n"]
    close $handle
}
proc expect_voltages {name wanted} {
    set code [catch {raw_node_voltages [file join $::scratch stability_$name.raw]} result]
    if {$wanted eq "error"} {
        verdict [expr {$code != 0}] "raw $name" "wanted an error, got: $result"
        return
    }
    set ok [expr {$code == 0 && [llength $result] == [llength $wanted]}]
    if {$ok} {
        foreach {node value} $result {want_node want_value} $wanted {
            if {$node ne $want_node || abs($value - $want_value) > 1e-9} { set ok 0 }
        }
    }
    verdict $ok "raw $name" "wanted $wanted, got $result"
}
expect_voltages op {a 1.0 b 0.4 c 0.2}
expect_voltages op_short error
expect_voltages missing error

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
