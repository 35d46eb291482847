# Known answers for the per-device noise table.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases noise_breakdown_cases.tcl]
set scratch [file join [pwd] build noise_breakdown_test]
file delete -force $scratch
set passed 0
set failed 0

proc run_case {name args} {
    global root scratch
    set folder [file join $scratch $name]
    write_noise_case $folder {*}$args
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    set code [catch {exec tclsh [file join $root benches noise_breakdown.tcl] 2>@1} output]
    return [list $code $output]
}

# Each wanted figure within 0.1 %, or "error" for a run that must fail
proc expect {name wanted args} {
    global passed failed
    lassign [run_case $name {*}$args] code output
    if {$wanted eq "error"} {
        set ok [expr {$code != 0}]
    } else {
        set ok [expr {$code == 0}]
        foreach {figure value} $wanted {
            if {![regexp -line "^$figure = (\\S+)\$" $output -> got] || abs($got / $value - 1) > 1e-3} {
                set ok 0
            }
        }
    }
    if {$ok} { incr passed; set verdict pass } else { incr failed; set verdict FAIL }
    puts "$verdict $name: wanted $wanted"
}

# CASES
set both {enc_electrons 223.607 summed_electrons 223.607 csa_e 100 shaper_e 200 rppd_noise_ratio 1}
expect flat_two_devices $both
expect devices_in_other_order $both densities \
    {onoise_n.xbench.xdut.xshaper.xm1.nsg13_hv_nmos 2e-9 onoise_r.xbench.xdut.xcsa.xr1 1e-9}
expect twice_the_signal {enc_electrons 111.803 csa_e 50 shaper_e 100} volts_per_electron 2e-8
expect total_disagrees error onoise_total 1.1180340e-6
expect no_spectra error spectra 0
expect garbled_spectra error garble 1
expect no_signal_figure error skip_log_line volts_per_electron

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
