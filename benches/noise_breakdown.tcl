# Per-device ENC table from the spectra that benches/noise_breakdown.spice writes.
# usage (as the bench's post, in its run folder): tclsh benches/noise_breakdown.tcl

proc fail {message} {
    puts stderr "noise_breakdown: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# LOG FIGURES
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set log [read_text [file join $folder run.log]]
foreach name {volts_per_electron onoise_total rcheck_ohm rcheck_density} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        fail "no $name in run.log"
    }
    set figure($name) $value
}
if {$figure(volts_per_electron) <= 0} { fail "no signal at the shaper output" }

# SPECTRA
# ngspice's ASCII raw file: a header, then for each point its index and one value per vector.
set text [read_text [file join $folder noise_spectra.txt]]
if {![regexp {No\. Variables: (\d+)} $text -> count] || ![regexp {No\. Points: (\d+)} $text -> points]} {
    fail "noise_spectra.txt has no header"
}
set start [string first "Variables:\n" $text]
set values_at [string first "Values:\n" $text]
if {$start < 0 || $values_at < 0} { fail "noise_spectra.txt is not an ASCII raw file" }
set names {}
foreach line [lrange [split [string range $text $start $values_at] "\n"] 1 end-1] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] >= 2} { lappend names [lindex $words 1] }
}
if {[llength $names] != $count} { fail "read [llength $names] names, the header says $count" }
set numbers [regexp -all -inline {\S+} [string range $text [expr {$values_at + 8}] end]]
if {[llength $numbers] != $points * ($count + 1)} { fail "noise_spectra.txt holds [llength $numbers] numbers" }

set frequencies {}
for {set p 0} {$p < $points} {incr p} {
    lappend frequencies [lindex $numbers [expr {$p * ($count + 1) + 1}]]
}

# Integral of a density given in V/rtHz, each segment taken as a power law in frequency
proc integrate {frequencies densities} {
    set total 0.0
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f1 [lindex $frequencies [expr {$i - 1}]]
        set f2 [lindex $frequencies $i]
        set s1 [expr {[lindex $densities [expr {$i - 1}]] ** 2}]
        set s2 [expr {[lindex $densities $i] ** 2}]
        if {$s1 <= 0 || $s2 <= 0} {
            set total [expr {$total + 0.5 * ($s1 + $s2) * ($f2 - $f1)}]
            continue
        }
        set slope [expr {log($s2 / $s1) / log($f2 / $f1)}]
        if {abs($slope + 1) < 1e-6} {
            set total [expr {$total + $s1 * $f1 * log($f2 / $f1)}]
        } else {
            set total [expr {$total + $s1 * $f1 / ($slope + 1) * (($f2 / $f1) ** ($slope + 1) - 1)}]
        }
    }
    return $total
}

# DEVICES
# A device's own vector is onoise_NAME; its generators add a suffix and are left out here.
set devices {}
foreach name $names {
    if {[string match onoise_* $name] && $name ne "onoise_spectrum"} { lappend devices $name }
}
set own {}
foreach name $devices { dict set own $name 1 }
set rows {}
set sum 0.0
set negative {}
foreach name $devices {
    set parent [string range $name 0 [expr {[string last _ $name] - 1}]]
    set generator 0
    while {$parent ne "onoise" && [string first _ $parent] >= 0} {
        if {[dict exists $own $parent]} { set generator 1; break }
        set parent [string range $parent 0 [expr {[string last _ $parent] - 1}]]
    }
    if {$generator} { continue }
    set column [lsearch -exact $names $name]
    set densities {}
    for {set p 0} {$p < $points} {incr p} {
        set value [lindex $numbers [expr {$p * ($count + 1) + 1 + $column}]]
        if {![string is double -strict $value]} { fail "$name is not a number at point $p" }
        lappend densities $value
    }
    # The kit gives a fully-on switch negative thermal noise, so such a device lowers the total.
    if {[tcl::mathfunc::min {*}$densities] < 0} { lappend negative $name }
    set power [integrate $frequencies $densities]
    set sum [expr {$sum + $power}]
    set label [regsub {^onoise_[a-z]\.(xbench\.)?(xdut\.)?} $name {}]
    if {[string match xrcheck* $label] || [string match xrmeasure* $label]} { continue }
    set label [regsub {\.(nsg13_hv_[np]mos|nr1|nsg13_lv_[np]mos)$} $label {}]
    lappend rows [list $label $power]
}

# TABLE
set scale $figure(volts_per_electron)
set total [expr {$figure(onoise_total) / $scale}]
puts [format "# %-40s %10s %8s" device "ENC e-" "share %"]
set blocks {}
foreach row [lsort -real -decreasing -index 1 $rows] {
    lassign $row label power
    set electrons [expr {sqrt(abs($power)) / $scale}]
    set block [lindex [split $label .] 0]
    dict set blocks $block [expr {([dict exists $blocks $block] ? [dict get $blocks $block] : 0.0) + $power}]
    if {$electrons < 5} { continue }
    puts [format "# %-40s %10.1f %8.1f" $label $electrons [expr {100.0 * $power / $sum}]]
}
puts "#"
puts [format "# %-40s %10s" block "ENC e-"]
foreach block [lsort [dict keys $blocks]] {
    set power [dict get $blocks $block]
    if {sqrt(abs($power)) / $scale < 0.5} { continue }
    puts [format "# %-40s %10.1f" $block [expr {sqrt(abs($power)) / $scale}]]
    if {$block in {xcsa xshaper xpeak xdetector xbias}} {
        puts [format "%s_e = %.2f" [string range $block 1 end] [expr {sqrt(abs($power)) / $scale}]]
    }
}
foreach name $negative { puts "# note: $name has negative noise density at some frequency" }

# FIGURES
# The devices must add up to ngspice's own total, or a device is missing from the table.
set summed [expr {sqrt($sum) / $scale}]
puts [format "enc_electrons = %.2f" $total]
puts [format "summed_electrons = %.2f" $summed]
puts [format "negative_devices = %d" [llength $negative]]

# A lone rppd must give 4kT/R, or resistors are silent in .noise.
if {![info exists env(SIGNOFF_TEMP)]} { fail "SIGNOFF_TEMP is not set" }
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set expected [expr {sqrt(4 * 1.380649e-23 * $kelvin * $figure(rcheck_ohm))}]
puts [format "rppd_noise_ratio = %.4f" [expr {$figure(rcheck_density) / $expected}]]
if {abs($summed / $total - 1) > 0.02} { fail [format "devices add up to %.1f e-, the total is %.1f e-" $summed $total] }
