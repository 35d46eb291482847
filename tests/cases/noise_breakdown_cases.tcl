# Writes one run folder for the noise breakdown test: run.log figures and an ASCII raw file of spectra.
# usage: source it, then write_noise_case FOLDER ?option value ...?

proc write_noise_case {folder args} {
    set options [dict merge {
        volts_per_electron 1e-8
        onoise_total 2.2360680e-6
        densities {onoise_r.xbench.xdut.xcsa.xr1 1e-9 onoise_n.xbench.xdut.xshaper.xm1.nsg13_hv_nmos 2e-9}
        skip_log_line ""
        garble 0
        spectra 1
    } $args]
    file mkdir $folder

    # FIGURES THAT THE DECK ECHOES
    # rcheck_density is 4kTR of 1 kohm at 27 C, so the resistor check reads 1
    set log [open [file join $folder run.log] w]
    foreach {name value} [list volts_per_electron [dict get $options volts_per_electron] \
            onoise_total [dict get $options onoise_total] rcheck_ohm 1000 rcheck_density 4.0708e-9] {
        if {$name ne [dict get $options skip_log_line]} { puts $log "$name = $value" }
    }
    close $log
    if {![dict get $options spectra]} { return }

    # SPECTRA
    # Two points 1 MHz apart with flat densities, so each device's power is density squared times 1 MHz.
    # A flicker generator of the shaper device is listed too and must be left out of the sum.
    set names [list inoise_spectrum]
    set values [list 1e-12]
    foreach {name density} [dict get $options densities] {
        lappend names $name
        lappend values $density
        if {[string match *xshaper* $name]} {
            lappend names ${name}_flicker
            lappend values 7e-9
        }
    }
    lappend names onoise_spectrum
    lappend values 2.2360680e-9
    set raw [open [file join $folder noise_spectra.txt] w]
    puts $raw "Title: noise breakdown test case"
    puts $raw "Plotname: Noise Spectral Density Curves"
    puts $raw "Flags: real"
    puts $raw "No. Variables: [expr {[llength $names] + 1}]"
    puts $raw "No. Points: 2"
    puts $raw "Variables:"
    puts $raw "\t0\tfrequency\tfrequency grid=3"
    set index 0
    foreach name $names { puts $raw "\t[incr index]\t$name\tvoltage-density" }
    puts $raw "Values:"
    foreach point {0 1} frequency {100 1000100} {
        puts $raw " $point\t$frequency"
        foreach value $values { puts $raw "\t$value" }
    }
    if {[dict get $options garble]} { puts $raw "\t1e-9" }
    close $raw
}
