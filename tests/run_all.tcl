# Runs the project's own tests and signoff on every configuration, and closes with one count line.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0

proc step {name command} {
    global passed failed
    puts "=== $name"
    set code [catch {exec {*}$command >@stdout 2>@stderr} message]
    if {$code == 0} {
        incr passed
        puts "=== $name: pass"
    } else {
        incr failed
        puts "=== $name: FAIL ($message)"
    }
}

# OWN TESTS
foreach test [lsort [glob -directory tests *_test.tcl]] {
    step [file rootname [file tail $test]] [list tclsh $test]
}
step datasheet_test [list python3 tests/datasheet_test.py]
step sequencer_test [list make --no-print-directory sequencer-test]

# SIGN-OFF
foreach config [lsort [glob -directory signoff *.toml]] {
    if {[string match *.limits.toml $config]} { continue }
    step "signoff run $config" [list signoff run $config]
}

puts "=== signoff/pending"
set handle [open signoff/pending]
puts -nonewline [read $handle]
close $handle

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
