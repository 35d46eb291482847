# Phase margins of the channel's feedback loops by voltage and current injection in copies of the real blocks.
# usage (from the project root, under signoff): tclsh benches/stability.tcl [LOOP ...]

# LOOPS
# Each loop breaks one net of one block. The listed devices (NAME, or NAME:PIN with PIN one of d g s b or a
# position) move to a new net, which is the driving side of the break when side is drive and the load side
# when side is load. The figure is the worst over the probed instances and the leakage values.
# In hold the hold node has no DC path of its own, so anchor ties it to the cell input through 1 Gohm, a pole
# near 80 Hz with the 2 pF hold capacitor and far below the loops measured here.
set loops {
    csa_main {
        figure csa block csa source netlist net out side drive devices {xmfol xmfsk}
        probes {xbench.xdut.xcsa} state track leakage {1n} sweep {1e3 1e10}
    }
    leakage_loop {
        figure leakage_loop block csa source netlist net out side load devices {xmrb:g xmba:g xmfa:g}
        probes {xbench.xdut.xcsa} state track leakage {10p 1n 5n} sweep {1 1e8}
    }
    shaper_stage1 {
        figure shaper block shaper source design/shaper.spice net s1 side drive devices {xa1}
        probes {xbench.xdut.xshaper} state track leakage {1n} sweep {1e3 1e10}
    }
    shaper_stage2 {
        figure shaper block shaper source design/shaper.spice net out side drive devices {xa2}
        probes {xbench.xdut.xshaper} state track leakage {1n} sweep {1e3 1e10}
    }
    trigger_fast {
        figure trigger block trigger_comparator source design/trigger_comparator.spice net fast side drive
        devices {xm6:d xm7:d xcc:2}
        probes {xbench.xdut.xtrigger} state track leakage {1n} sweep {1e3 1e10}
    }
    hold_tracking {
        figure hold block hold_cell source design/peak_detector.spice net out side load devices {xm2:g}
        probes {xbench.xdut.xpeak.xcella xbench.xdut.xpeak.xcellb} state track leakage {1n} sweep {1e3 1e10}
    }
    hold_reading {
        figure hold block hold_cell source design/peak_detector.spice net out side load devices {xmb2:g}
        probes {xbench.xdut.xpeak.xcella xbench.xdut.xpeak.xcellb} state hold leakage {1n} sweep {1e3 1e10}
        anchor {hold in}
    }
}

# CONTROL STATES
# 1 is the core supply, 0 is ground. Cell A is on the read mux in both states.
set states {
    track {sample_a 1 sample_b 1 bleed_a 1 bleed_b 1 select_b 0 atest_en 0 csa_reset 0 csa_fast 0}
    hold  {sample_a 0 sample_b 0 bleed_a 0 bleed_b 0 select_b 0 atest_en 0 csa_reset 0 csa_fast 0}
}

set figures {csa shaper hold leakage_loop trigger}
set points_per_decade 20
set design_files {bias shaper trigger_comparator overload_comparator peak_detector output_buffer level_shifter ginger_peak}

# LOOP TABLE AND MARGIN

# Rows of "frequency real imaginary", frequency rising. Errors on anything else.
proc read_loop_table {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set table {}
    set previous 0.0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 3} { error "$path: want frequency, real, imaginary: $line" }
        foreach value $row {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                error "$path: not a finite number: $value"
            }
        }
        set frequency [expr {double([lindex $row 0])}]
        if {$frequency <= $previous} { error "$path: frequency $frequency does not rise" }
        set previous $frequency
        lappend table [list $frequency [expr {double([lindex $row 1])}] [expr {double([lindex $row 2])}]]
    }
    if {[llength $table] < 3} { error "$path holds [llength $table] points, at least 3 are needed" }
    return $table
}

# Crossover and phase margin of a loop gain T, taken where |T| first falls through 1. The phase starts in
# (-270, 90] so that a type-2 loop starts near -180 even when its first point lies just past it, and is
# unwrapped upward from there. Above the crossover, voltage injection reads the ratio of the two sides'
# impedances rather than T, so later crossings are only listed. A loop whose gain stays below 1 has no
# crossover: it is reported with crossover 0 and margin 180, and a note says so.
proc loop_margin {table} {
    set pi [expr {acos(-1.0)}]
    set magnitudes {}
    set phases {}
    foreach row $table {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} { error "loop gain is zero at $frequency Hz" }
        set raw [expr {atan2($im, $re) * 180.0 / $pi}]
        if {[llength $phases] == 0} {
            set phase [expr {$raw > 90.0 ? $raw - 360.0 : $raw}]
        } else {
            set step [expr {$raw - $last_raw}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set phase [expr {[lindex $phases end] + $step}]
        }
        set last_raw $raw
        lappend magnitudes $magnitude
        lappend phases $phase
    }

    set crossings {}
    for {set i 1} {$i < [llength $table]} {incr i} {
        set m0 [lindex $magnitudes [expr {$i - 1}]]
        set m1 [lindex $magnitudes $i]
        if {!($m0 >= 1.0 && $m1 < 1.0)} { continue }
        set f0 [lindex $table [expr {$i - 1}] 0]
        set f1 [lindex $table $i 0]
        set p0 [lindex $phases [expr {$i - 1}]]
        set p1 [lindex $phases $i]
        set t [expr {log($m0) / (log($m0) - log($m1))}]
        lappend crossings [expr {exp(log($f0) + $t * (log($f1) - log($f0)))}] [expr {180.0 + $p0 + $t * ($p1 - $p0)}]
    }

    if {[llength $crossings] > 0} {
        lassign $crossings crossover margin
        set later {}
        foreach {frequency -} [lrange $crossings 2 end] { lappend later $frequency }
        return [dict create crossover_hz $crossover margin_deg $margin later $later note ""]
    }
    if {[lindex $magnitudes end] >= 1.0} {
        error [format "loop gain is still %.3g at %.4g Hz, the top of the sweep" \
            [lindex $magnitudes end] [lindex $table end 0]]
    }
    set peak [tcl::mathfunc::max {*}$magnitudes]
    return [dict create crossover_hz 0.0 margin_deg 180.0 later {} \
        note [format "loop gain stays below 1 (at most %.3g) from %.4g to %.4g Hz, so there is no crossover" \
        $peak [lindex $table 0 0] [lindex $table end 0]]]
}

# The entry of smallest margin among {name result} pairs
proc worst_margin {results} {
    if {[llength $results] == 0} { error "no loop results" }
    set worst ""
    foreach entry $results {
        lassign $entry name result
        if {$worst eq "" || [dict get $result margin_deg] < [dict get [lindex $worst 1] margin_deg]} {
            set worst $entry
        }
    }
    return $worst
}

# NETLIST HANDLING

# Logical lines of a SPICE file: continuations joined, comments dropped
proc spice_lines {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        regsub {\s[$;].*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} { error "$path starts with a continuation line" }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# First definition of a subcircuit, as {ports body}
proc find_subckt {path name} {
    set inside 0
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                set ports [lrange $words 2 end]
                set body {}
            }
        } elseif {[lindex $words 0] eq ".ends"} {
            return [list $ports $body]
        } else {
            lappend body $words
        }
    }
    error "subcircuit $name not found in $path"
}

# Positions of the nodes of a device line, empty for a line of another kind
proc node_range {words} {
    set kind [string index [lindex $words 0] 0]
    switch -- $kind {
        m { return {1 4} }
        r - c - l - d - v - i { return {1 2} }
        x {
            set model [expr {[llength $words] - 1}]
            for {set i 1} {$i < [llength $words]} {incr i} {
                set word [lindex $words $i]
                if {[string first = $word] >= 0 || [string index [lindex $words [expr {$i + 1}]] 0] eq "="} {
                    set model [expr {$i - 1}]
                    break
                }
            }
            return [list 1 [expr {$model - 1}]]
        }
        default { return {1 0} }
    }
}

# Subcircuit text with the loop broken, and the name of the new net
proc break_loop {ports body block net side devices anchor} {
    set new [expr {$side eq "drive" ? "${net}_drive" : "${net}_load"}]
    foreach words $body {
        lassign [node_range $words] first last
        if {$new in [lrange $words $first $last]} { error "$block already has a net $new" }
    }

    set listed {}
    foreach device $devices {
        lassign [split [string tolower $device] :] name pin
        dict set listed $name $pin
    }
    set found {}
    set others 0
    set broken {}
    foreach words $body {
        set name [lindex $words 0]
        lassign [node_range $words] first last
        if {[dict exists $listed $name]} {
            set pin [dict get $listed $name]
            set count [expr {$last - $first + 1}]
            if {$count == 0} { error "$block: cannot read the nodes of $name" }
            if {$pin eq ""} {
                set positions {}
                for {set i $first} {$i <= $last} {incr i} {
                    if {[lindex $words $i] eq $net} { lappend positions $i }
                }
            } elseif {$count == 4 && [dict exists {d 0 g 1 s 2 b 3} $pin]} {
                set positions [expr {$first + [dict get {d 0 g 1 s 2 b 3} $pin]}]
            } elseif {[string is integer -strict $pin] && $pin >= 1 && $pin <= $count} {
                set positions [expr {$first + $pin - 1}]
            } else {
                error "$block: pin $pin of $name is not known"
            }
            if {[llength $positions] == 0} { error "$block: $name has no terminal on $net" }
            foreach i $positions {
                if {[lindex $words $i] ne $net} { error "$block: pin $pin of $name is on [lindex $words $i], not $net" }
                lset words $i $new
            }
            lappend found $name
            if {$net in [lrange $words $first $last]} { incr others }
        } elseif {$net in [lrange $words $first $last]} {
            incr others
        }
        lappend broken [join $words]
    }
    foreach name [dict keys $listed] {
        if {$name ni $found} { error "$block: device $name not found" }
    }
    if {$others == 0 && $net ni $ports} { error "$block: nothing is left on $net, so the break would float" }

    # The 1 V injection runs from the driving side to the load side, and the 1 A injection enters the load side.
    set load [expr {$side eq "drive" ? $net : $new}]
    set drive [expr {$side eq "drive" ? $new : $net}]
    lappend broken "vloopbreak $load $drive dc 0 ac 1" "iloopbreak 0 $load dc 0 ac 0"
    if {[llength $anchor] == 2} {
        lappend broken "ranchor [join $anchor] 1g"
    }
    set text ".subckt $block [join $ports]\n[join $broken \n]\n.ends $block\n"
    return [list $text $new]
}

# Voltage return ratio from the new net alone, so that port nets need no path in the parent. With the
# driving side new, v(load) = v(new) + 1; with the load side new, v(drive) = v(new) - 1.
proc voltage_ratio {side vector} {
    if {$side eq "drive"} {
        return "-$vector/($vector + 1)"
    }
    return "-($vector - 1)/$vector"
}

# RUNS

proc fail {message} {
    puts stderr "stability: $message"
    exit 1
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# SPICE number with a scale suffix
proc spice_number {text} {
    if {![regexp -nocase {^([-+0-9.e]+)(meg|[fpnumk])?$} $text -> mantissa suffix]} { error "not a number: $text" }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    expr {$mantissa * $scale}
}

# One deck, one operating point: ac, then the leakage that the detector applied at that point.
# Writes one loop table for each probe.
# The channel around a block: the kit header, the netlists, the fixture and the control pins of one state.
# subckt is a broken copy of one block, defined first so that it takes the place of the original.
proc channel_text {title subckt state leakage} {
    global env root states design_files
    set fixture [string map [list {$ROOT} $root] [read [set handle [open [file join $root benches fixture.spice]]]]]
    close $handle

    set text "$title\n.include $env(SIGNOFF_HEADER)\n"
    # The channel's operating point is reached only by the transient op, which stalls without gear.
    append text ".option method=gear reltol=1e-4\n\n"
    if {$subckt ne ""} { append text "* BROKEN LOOP\n$subckt\n" }
    append text ".include $env(SIGNOFF_NETLIST)\n"
    foreach name $design_files {
        append text ".include [file join $root design $name.spice]\n"
    }
    append text "\n$fixture\n"
    append text "xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast\n"
    append text "+ vdda vddd fixture ileak=$leakage\n\n"
    dict for {pin level} [dict get $states $state] {
        append text "v$pin $pin 0 [expr {$level ? "{vddd}" : 0}]\n"
    }
    return "$text\n"
}

# SETTLED START
# At slow_cold the search for a broken loop's operating point failed in some decks and not in others, though a
# 0 V break leaves the DC solution as it is. Each tracking deck therefore starts from every node voltage of
# the unbroken channel at the same leakage, solved once and kept for the other loops. The unbroken channel at
# 10 pA lost its own search there too, so the other leakages start from the solution at 1 nA.
set settled {}
proc settled_nodesets {leakage} {
    global env settled
    if {[dict exists $settled $leakage]} { return [dict get $settled $leakage] }
    set start [expr {$leakage eq "1n" ? "" : [settled_nodesets 1n]}]
    set folder $env(SIGNOFF_DIR)
    set tag settled_$leakage
    set deck [file join $folder $tag.sp]
    set log [file join $folder $tag.log]
    set raw [file join $folder $tag.raw]
    file delete $raw
    set text [channel_text "stability: unbroken channel at $leakage" "" track $leakage]
    append text $start
    append text ".control\nop\nset filetype=ascii\nwrite $raw\n.endc\n.end\n"
    write_file $deck $text
    if {[catch {exec ngspice -b $deck > $log 2> $log.err} message]} {
        error "ngspice failed on $tag ($message), see $log"
    }
    set nodesets ""
    foreach {name value} [raw_node_voltages $raw] {
        append nodesets ".nodeset v($name)=$value\n"
    }
    if {$nodesets eq ""} { error "no node voltages in $raw" }
    dict set settled $leakage $nodesets
    return $nodesets
}

# Node voltages from an ASCII raw file of one operating point, as name value pairs.
proc raw_node_voltages {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set names {}
    set section ""
    set values {}
    foreach line $lines {
        if {[regexp {^Variables:} $line]} { set section variables; continue }
        if {[regexp {^Values:} $line]} { set section values; continue }
        if {$section eq "variables"} {
            if {[regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> index name type]} {
                lappend names [list $name $type]
            }
        } elseif {$section eq "values"} {
            foreach word $line {
                if {[string is double -strict $word]} { lappend values $word }
            }
        }
    }
    # the first value of the row is its index
    set values [lrange $values 1 end]
    if {[llength $values] != [llength $names]} {
        error "$path: [llength $names] variables and [llength $values] values"
    }
    set pairs {}
    foreach entry $names value $values {
        lassign $entry name type
        if {$type ne "voltage" || ![regexp {^v\((.+)\)$} $name -> node] || [string match *#* $node]} { continue }
        lappend pairs $node $value
    }
    return $pairs
}

proc run_deck {tag subckt side new loop leakage} {
    global env root points_per_decade
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder $tag.sp]
    set log [file join $folder $tag.log]

    set state [dict get $loop state]
    set text [channel_text "stability: $tag" $subckt $state $leakage]
    if {$state eq "track"} {
        append text "* start of the operating-point search\n[settled_nodesets $leakage]\n"
    }

    lassign [dict get $loop sweep] start stop
    set decades [expr {round(log10($stop / $start))}]
    # Voltage injection alone reads T (1 + r) + r, where r is the ratio of the driving to the load impedance,
    # and r is not small near the crossover of the CSA and at the amplifier outputs. A second run injects
    # current, and the two return ratios combine into T with r removed.
    set probes [dict get $loop probes]
    append text ".control\nac dec $points_per_decade $start $stop\n"
    foreach probe $probes {
        set index [lsearch $probes $probe]
        append text "let voltage$index = [voltage_ratio $side v($probe.$new)]\n"
        append text "alter v.$probe.vloopbreak acmag=0\nalter i.$probe.iloopbreak acmag=1\n"
    }
    append text "ac dec $points_per_decade $start $stop\n"
    set tables {}
    foreach probe $probes {
        set index [lsearch $probes $probe]
        set table [file join $folder $tag.[lindex [split $probe .] end].dat]
        file delete $table
        set through "i(v.$probe.vloopbreak)"
        append text "let current$index = $through/(1 - $through)\n"
        append text "let loop$index = (ac1.voltage$index * current$index - 1)/(ac1.voltage$index + current$index + 2)\n"
        append text "wrdata $table loop$index\n"
        lappend tables $probe $table
    }
    append text "let leakage = -@d.xbench.xdetector.dleak\[id\]\necho \"applied_leakage = \$&leakage\"\n"
    append text ".endc\n.end\n"
    write_file $deck $text

    set started [clock milliseconds]
    set code [catch {exec ngspice -b $deck > $log 2> $log.err} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$code} { error "ngspice failed on $tag ($message), see $log" }
    set output ""
    foreach path [list $log $log.err] {
        set handle [open $path]
        append output [read $handle]
        close $handle
    }
    foreach pattern {{(?n)^\s*error} {(?n)aborted} {(?n)^ERROR}} {
        if {[regexp -nocase $pattern $output match]} { error "ngspice reported '$match' on $tag, see $log" }
    }

    # ngspice's gmin of 1 pS across the detector junction adds about 3 pA, which matters only at 10 pA.
    if {![regexp -line {^applied_leakage = (\S+)} $output -> applied] || ![string is double -strict $applied]} {
        error "no applied leakage in $log"
    }
    set asked [spice_number $leakage]
    if {abs($applied - $asked) > 0.05 * $asked + 5e-12} {
        error [format "%s: the detector leaks %.4g A, %s was asked" $tag $applied $leakage]
    }
    puts [format "# %s ran in %.1f s, detector leakage %.4g A" $tag $seconds $applied]
    return $tables
}

if {[info script] eq $::argv0} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists env($name)]} { fail "$name is not set" }
    }
    set root [pwd]
    set env(PDK) ihp-sg13g2

    # Kit models on one thread
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $kit]} { fail "cannot read $kit" }
    set handle [open $kit]
    set init [read $handle]
    close $handle
    write_file [file join $env(SIGNOFF_DIR) .spiceinit] "$init\nset num_threads=1\n"
    cd $env(SIGNOFF_DIR)

    # a subset of the loops while designing
    set all_loops $loops
    if {[llength $argv] > 0} {
        foreach name $argv {
            if {![dict exists $loops $name]} { fail "no loop $name, the loops are [dict keys $loops]" }
        }
        set loops [dict filter $loops script {name -} { expr {$name in $argv} }]
    }

    set failures 0
    set results {}
    dict for {name loop} $loops {
        set source [dict get $loop source]
        set path [expr {$source eq "netlist" ? $env(SIGNOFF_NETLIST) : [file join $root $source]}]
        set anchor [expr {[dict exists $loop anchor] ? [dict get $loop anchor] : ""}]
        if {[catch {
            lassign [find_subckt $path [dict get $loop block]] ports body
            lassign [break_loop $ports $body [dict get $loop block] [dict get $loop net] [dict get $loop side] \
                [dict get $loop devices] $anchor] subckt new
        } message]} {
            puts stderr "stability: $name: $message"
            incr failures
            continue
        }
        foreach leakage [dict get $loop leakage] {
            set tag [expr {[llength [dict get $loop leakage]] > 1 ? "${name}_$leakage" : $name}]
            if {[catch {run_deck $tag $subckt [dict get $loop side] $new $loop $leakage} tables]} {
                puts stderr "stability: $tables"
                incr failures
                continue
            }
            foreach {probe table} $tables {
                if {[catch {loop_margin [read_loop_table $table]} result]} {
                    puts stderr "stability: $tag at $probe: $result"
                    incr failures
                    continue
                }
                # Every loop here is built with gain, so one that never reaches 1 has a wrong operating point
                # or a break in the wrong place, and gives no figure.
                if {[dict get $result note] ne ""} {
                    puts stderr "stability: $tag at $probe: [dict get $result note]"
                    incr failures
                    continue
                }
                foreach frequency [dict get $result later] {
                    puts [format "# %s at %s: |T| falls through 1 again at %.4g Hz" $tag $probe $frequency]
                }
                dict lappend results [dict get $loop figure] [list "$tag at $probe" $result]
                dict lappend results $tag [list "$tag at $probe" $result]
            }
        }
    }

    # FIGURES
    # A group is printed only when every one of its runs gave a margin.
    set expected {}
    dict for {name loop} $all_loops {
        foreach leakage [dict get $loop leakage] {
            set tag [expr {[llength [dict get $loop leakage]] > 1 ? "${name}_$leakage" : $name}]
            set runs [llength [dict get $loop probes]]
            dict incr expected [dict get $loop figure] $runs
            if {[dict exists $loops $name]} { dict incr expected $tag $runs }
        }
    }
    dict for {group count} $expected {
        if {![dict exists $results $group] || [llength [dict get $results $group]] != $count} {
            if {$group in $figures && [llength $argv] == 0} {
                puts stderr "stability: ${group}_phase_margin_deg cannot be computed"
            }
            continue
        }
        lassign [worst_margin [dict get $results $group]] where result
        puts [format "%s_phase_margin_deg = %.2f" $group [dict get $result margin_deg]]
        puts [format "%s_crossover_hz = %.4g" $group [dict get $result crossover_hz]]
        if {$group in $figures} { puts "# $group worst: $where" }
    }
    exit [expr {$failures > 0}]
}
