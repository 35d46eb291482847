# Known answers for the transfer bench's line fit.
# The bent and sagged cases were worked out separately with a least-squares fit.

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return ""
}

proc expect {name wanted_gain wanted_nonlinearity} {
    global root passed failed
    set path [file join $root tests cases linearity_$name.txt]
    set code [catch {exec tclsh [file join $root benches linearity.tcl] $path 2>@1} output]
    if {$wanted_gain eq "error"} {
        set ok [expr {$code != 0}]
    } else {
        set gain [figure $output gain_mv_per_fc]
        set nonlinearity [figure $output nonlinearity_pct_fs]
        set ok [expr {$code == 0 && $gain ne "" && $nonlinearity ne ""
            && abs($gain - $wanted_gain) < 1e-3 && abs($nonlinearity - $wanted_nonlinearity) < 1e-3}]
    }
    if {$ok} { incr passed; set verdict pass } else { incr failed; set verdict FAIL }
    puts "$verdict $name: wanted $wanted_gain $wanted_nonlinearity"
}

# CASES
expect line 20.0 0.0
expect bent 20.1577 1.4271
expect sagged 19.8423 1.4508
expect halved 10.0 0.0
expect inverted error {}
expect garbled error {}
expect missing error {}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
