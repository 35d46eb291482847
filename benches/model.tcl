set charge_small_fc 3
set charge_large_fc 30
set charge_overload_fc 150
set charge_compared_fc 20
set ramp_na 6

# WAVEFORM TABLES

# Rows of wrdata output, "time value" once for each of count vectors, as {time value ...}. Errors on a short
# row, a non-number, differing time columns or time going back.
proc read_wrdata {path count} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set table {}
    set previous -1e300
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $count} { error "$path: want [expr {2 * $count}] columns: $line" }
        foreach word $words {
            if {![string is double -strict $word] || [catch {expr {abs($word) < 1e300}} finite] || !$finite} {
                error "$path: not a finite number: $word"
            }
        }
        set time [expr {double([lindex $words 0])}]
        set row [list $time]
        foreach {column value} $words {
            if {$column != $time} { error "$path: time columns differ at $time" }
            lappend row [expr {double($value)}]
        }
        if {$time < $previous} { error "$path: time $time goes back" }
        set previous $time
        lappend table $row
    }
    if {[llength $table] < 3} { error "$path holds [llength $table] rows, at least 3 are needed" }
    return $table
}

# Linear interpolation of one column at a time inside the table
proc value_at {table column time} {
    if {$time < [lindex $table 0 0] || $time > [lindex $table end 0]} {
        error "time $time is outside the table, [lindex $table 0 0] to [lindex $table end 0]"
    }
    set last [lindex $table 0]
    foreach row $table {
        if {[lindex $row 0] >= $time} {
            set t0 [lindex $last 0]
            set t1 [lindex $row 0]
            if {$t1 == $t0} { return [lindex $row $column] }
            set share [expr {double($time - $t0) / ($t1 - $t0)}]
            return [expr {[lindex $last $column] + $share * ([lindex $row $column] - [lindex $last $column])}]
        }
        set last $row
    }
}

# First time in [start, stop] at which a column passes level, rising or falling
proc crossing {table column level direction start stop} {
    if {$direction ni {rising falling}} { error "direction is rising or falling, not $direction" }
    set last ""
    foreach row $table {
        set time [lindex $row 0]
        if {$time < $start} { continue }
        if {$time > $stop} { break }
        set value [lindex $row $column]
        if {$last ne ""} {
            lassign $last t0 v0
            set passed [expr {$direction eq "rising" ? $v0 < $level && $value >= $level : $v0 > $level && $value <= $level}]
            if {$passed} {
                return [expr {$t0 + double($level - $v0) / ($value - $v0) * ($time - $t0)}]
            }
        }
        set last [list $time $value]
    }
    error "column $column does not pass $level $direction between $start and $stop"
}

# Time and value of the largest or smallest sample of a column in [start, stop]
proc extreme {table column kind start stop} {
    if {$kind ni {max min}} { error "kind is max or min, not $kind" }
    set best ""
    foreach row $table {
        set time [lindex $row 0]
        if {$time < $start} { continue }
        if {$time > $stop} { break }
        set value [lindex $row $column]
        if {$best eq "" || ($kind eq "max" ? $value > [lindex $best 1] : $value < [lindex $best 1])} {
            set best [list $time $value]
        }
    }
    if {$best eq ""} { error "no samples between $start and $stop" }
    return $best
}

# FITS

proc positive {name value} {
    if {![string is double -strict $value] || !($value > 0)} { error "$name is $value, not a positive number" }
    return $value
}

# Time constant of an exponential decay through two excursions taken in either order
proc decay_time_constant {time1 excursion1 time2 excursion2} {
    if {$time1 > $time2} {
        lassign [list $time2 $excursion2 $time1 $excursion1] time1 excursion1 time2 excursion2
    }
    positive "the earlier excursion" $excursion1
    positive "the later excursion" $excursion2
    if {!($time2 > $time1) || !($excursion2 < $excursion1)} { error "no decay from $excursion1 to $excursion2" }
    expr {($time2 - $time1) / log(double($excursion1) / $excursion2)}
}

# CSA, shaper and trigger stage from deck A: columns csa, shaped, fast, trigger, vbl, vth, over. Events of the
# small, large and overload charges start at 2, 30 and 70 us and last 20 ns, and a ramp of current into the
# input from 45 to 53 us trips the overload comparator.
proc fit_front {table small_fc large_fc vddd} {
    set e2 [expr {2.0 * exp(-2.0)}]

    # CSA
    set baseline [value_at $table 1 1.9e-6]
    set small_step [expr {[value_at $table 1 2.1e-6] - $baseline}]
    set before_large [value_at $table 1 29.95e-6]
    set large_step [expr {[value_at $table 1 30.3e-6] - $before_large}]
    positive "the small CSA step" $small_step
    positive "the large CSA step" $large_step
    set gain [expr {$large_step / $large_fc}]
    set half [crossing $table 1 [expr {$before_large + $large_step / 2}] rising 30e-6 30.3e-6]
    set rise [expr {max(1e-9, $half - 30.01e-6)}]
    set tau_return [decay_time_constant 8e-6 [expr {[value_at $table 1 8e-6] - $baseline}] \
        28e-6 [expr {[value_at $table 1 28e-6] - $baseline}]]
    set slew [expr {([value_at $table 1 36e-6] - [value_at $table 1 44e-6]) / 8e-6}]
    positive "the CSA return slew" $slew
    set ceiling [expr {[lindex [extreme $table 1 max 70e-6 73e-6] 1] - $baseline}]

    # SHAPER
    set vbl [value_at $table 5 1.9e-6]
    set shaper_offset [expr {[value_at $table 2 1.9e-6] - $vbl}]
    lassign [extreme $table 2 max 30e-6 33e-6] peak_time peak
    set shaper_peak [expr {$peak - [value_at $table 2 29.95e-6]}]
    set shaper_gain [expr {$shaper_peak / ($large_step * $e2)}]
    set shaper_tau [positive "the shaper time constant" [expr {($peak_time - $half) / 2.0}]]
    set shaper_ceiling [lindex [extreme $table 2 max 70e-6 73e-6] 1]

    # TRIGGER STAGE AND COMPARATOR
    set small_half [crossing $table 1 [expr {$baseline + $small_step / 2}] rising 2e-6 2.5e-6]
    set fast_rest [value_at $table 3 1.9e-6]
    lassign [extreme $table 3 min 2e-6 3e-6] dip_time dip
    set trigger_gain [expr {($fast_rest - $dip) / ($small_step * exp(-1.0))}]
    set trigger_tau [positive "the trigger stage time constant" [expr {$dip_time - $small_half}]]
    set vth [value_at $table 6 1.9e-6]
    set threshold [positive "vbl - vth" [expr {$vbl - $vth}]]
    set tripped [crossing $table 3 $vth falling 2e-6 3e-6]
    set raised [crossing $table 4 [expr {$vddd / 2}] rising 2e-6 3e-6]
    set delay [positive "the comparator delay" [expr {$raised - $tripped}]]
    # The release is taken as delayed by as much as the trip, so the level it crossed then is vth plus the
    # hysteresis. The release is slower than that, so the figure reads several millivolts where the
    # hysteresis bench measures under 2 mV, and the model keeps the release time instead.
    set fell [crossing $table 4 [expr {$vddd / 2}] falling $raised 5e-6]
    set hysteresis [expr {max(0.0, [value_at $table 3 [expr {$fell - $delay}]] - $vth)}]
    set floor [lindex [extreme $table 3 min 70e-6 73e-6] 1]

    dict create vbl $vbl csa_gain_v_per_fc $gain csa_rise_ns [expr {$rise * 1e9}] \
        csa_return_tau_us [expr {$tau_return * 1e6}] csa_return_slew_v_per_us [expr {$slew * 1e-6}] \
        csa_ceiling_v $ceiling csa_baseline_v $baseline \
        shaper_gain $shaper_gain shaper_tau_ns [expr {$shaper_tau * 1e9}] shaper_offset_v $shaper_offset \
        shaper_ceiling_v $shaper_ceiling \
        trigger_gain $trigger_gain trigger_tau_ns [expr {$trigger_tau * 1e9}] \
        trigger_offset_v [expr {$fast_rest - $vbl}] trigger_floor_v $floor trigger_threshold_v $threshold \
        trigger_hysteresis_v $hysteresis trigger_delay_ns [expr {$delay * 1e9}] \
        {*}[fit_overload $table $baseline $slew $vddd 45e-6 53e-6 70e-6]
}

# Overload comparator and its return path from deck A's column 7. The ramp trips the comparator, whose
# return current then brings the CSA back below the release level; the overload charge trips it again.
proc fit_overload {table baseline return_slew vddd ramp_start ramp_stop overload_start} {
    set half [expr {$vddd / 2}]
    if {[value_at $table 7 $ramp_start] > $half} { error "over is high before the ramp" }
    set ramp_rise [crossing $table 7 $half rising $ramp_start $ramp_stop]
    set ramp_fall [crossing $table 7 $half falling $ramp_rise $overload_start]
    set step_rise [crossing $table 7 $half rising $overload_start [expr {$overload_start + 1e-6}]]

    # DELAY AND TRIP LEVEL
    # The overload charge's step passes every level within nanoseconds, so the delay taken from it hardly
    # depends on the trip level, and two rounds settle both. The slower ramp then also puts any extra delay
    # at small overdrive into the trip level, where it acts the same way in the model.
    set before [value_at $table 1 $overload_start]
    set delay [expr {$step_rise - [crossing $table 1 [expr {$before + 0.1}] rising $overload_start $step_rise]}]
    foreach round {1 2} {
        set trip [expr {[value_at $table 1 [expr {$ramp_rise - $delay}]] - $baseline}]
        set crossed [crossing $table 1 [expr {$baseline + $trip}] rising $overload_start $step_rise]
        set delay [positive "the overload comparator's delay" [expr {$step_rise - $crossed}]]
    }
    set release [expr {[value_at $table 1 [expr {$ramp_fall - $delay}]] - $baseline}]
    positive "the release level" $release
    if {!($trip > $release)} { error "the trip level $trip V is not above the release level $release V" }

    # RETURN SLOPE
    # Between the end of the ramp and the release, the CSA falls at the switched slope on top of Is/Cf.
    set from [expr {$ramp_stop + 0.5e-6}]
    set to [expr {$ramp_fall - $delay - 0.2e-6}]
    if {$to - $from < 1e-6} { error "the comparator stays high only [expr {($ramp_fall - $ramp_stop) * 1e6}] us after the ramp" }
    set fall [expr {([value_at $table 1 $from] - [value_at $table 1 $to]) / ($to - $from)}]
    set overload_slew [positive "the overload return slew" [expr {$fall - $return_slew}]]

    dict create overload_trip_v $trip overload_release_v $release overload_delay_ns [expr {$delay * 1e9}] \
        csa_overload_slew_v_per_us [expr {$overload_slew * 1e-6}]
}

# Peak detector and output buffer from deck B: columns in, held, out. The input rests until 0.5 us, ramps at
# ramp_v_per_us to 1.0 us, pulses from 2.5 us; cell A peaks from peak_us and holds from hold_us to the end.
proc fit_hold {table ramp_v_per_us peak_us hold_us} {
    set offset [expr {[value_at $table 2 0.45e-6] - [value_at $table 1 0.45e-6]}]
    set lag_error [expr {[value_at $table 1 0.95e-6] + $offset - [value_at $table 2 0.95e-6]}]
    set lag [expr {max(1e-9, $lag_error / ($ramp_v_per_us * 1e6))}]

    # The read buffer settles for about 0.5 us after the hold edge, so droop is taken from 1 us after it, and
    # the pedestal is the settled level carried back to the edge along that droop.
    set hold [expr {$hold_us * 1e-6}]
    set before [expr {$hold - 20e-9}]
    set settled [expr {$hold + 1e-6}]
    set end [lindex $table end 0]
    set droop [expr {([value_at $table 2 $settled] - [value_at $table 2 $end]) / ($end - $settled)}]
    set pedestal [expr {[value_at $table 2 $settled] + $droop * ($settled - $hold) - [value_at $table 2 $before]}]

    # Rise of the hold over the rise of its input, both from the start of peak mode
    set start [value_at $table 2 [expr {$peak_us * 1e-6}]]
    set input_rise [expr {[lindex [extreme $table 1 max 2.5e-6 $before] 1] + $offset - $start}]
    positive "the input's rise in peak mode" $input_rise
    set peak_gain [expr {([value_at $table 2 $before] - $start) / $input_rise}]

    # Follower from the rest and the held peak, both static
    set held_rest [value_at $table 2 0.45e-6]
    set held_peak [value_at $table 2 $end]
    set span [expr {$held_peak - $held_rest}]
    if {!($span > 0.05)} { error "the held peak is only $span V above the rest, too little for the follower" }
    set buffer_gain [expr {([value_at $table 3 $end] - [value_at $table 3 0.45e-6]) / $span}]
    positive "the follower gain" $buffer_gain

    dict create hold_offset_v $offset hold_lag_ns [expr {$lag * 1e9}] hold_peak_gain $peak_gain \
        hold_pedestal_v $pedestal \
        hold_droop_v_per_us [expr {$droop * 1e-6}] buffer_gain $buffer_gain \
        buffer_offset_v [expr {[value_at $table 3 0.45e-6] - $buffer_gain * $held_rest}]
}

# MODEL FIGURES

# Held levels printed by the model bench as "level CHARGE MV", as a dict by charge
proc read_levels {text} {
    set levels {}
    foreach {- charge level} [regexp -all -inline -line {^level (\S+) (\S+)$} $text] {
        foreach value [list $charge $level] {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                error "not a number in the model's levels: $value"
            }
        }
        if {[dict exists $levels [expr {double($charge)}]]} { error "two levels for $charge fC" }
        dict set levels [expr {double($charge)}] [expr {double($level)}]
    }
    if {[dict size $levels] < 2} { error "the model printed [dict size $levels] levels, at least 2 are needed" }
    return $levels
}

# Least-squares slope of level against charge
proc slope {levels} {
    if {[dict size $levels] < 2} { error "a slope needs at least two points" }
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    dict for {x y} $levels {
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} { error "every point has the same charge" }
    expr {($n * $sxy - $sx * $sy) / double($denominator)}
}

proc agreement_pct {model transistor} {
    foreach value [list $model $transistor] {
        if {![string is double -strict $value]} { error "not a number: $value" }
    }
    positive "the transistor level" $transistor
    expr {abs($model - $transistor) / double($transistor) * 100.0}
}

# "name = value" lines of a log as a dict, each of names present once and a finite number
proc read_figures {text names} {
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} { error "want one '$name = ...' line, found [expr {[llength $found] / 2}]" }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "$name is not a number: $value"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# Parameter overrides for ginger_peak_model, one ".name(value)" a line
proc parameter_text {parameters} {
    set lines {}
    dict for {name value} $parameters {
        if {![string is double -strict $value]} { error "parameter $name is not a number: $value" }
        lappend lines [format "    .%s(%.8g)" $name $value]
    }
    return "[join $lines ,\n]\n"
}

# RUNS

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs one deck in SIGNOFF_DIR and returns its output. Errors on a failed run or a reported error.
proc run_deck {tag text} {
    global env
    set deck [file join $env(SIGNOFF_DIR) $tag.sp]
    set log [file join $env(SIGNOFF_DIR) $tag.log]
    write_file $deck $text
    set started [clock milliseconds]
    set code [catch {exec ngspice -b $deck > $log 2> $log.err} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$code} { error "ngspice failed on $tag ($message), see $log" }
    set output "[read_text $log][read_text $log.err]"
    foreach pattern {{(?n)^\s*error} {(?n)aborted} {(?n)^ERROR} {(?n)timestep too small}} {
        if {[regexp -nocase $pattern $output match]} { error "ngspice reported '$match' on $tag, see $log" }
    }
    puts [format "# %s ran in %.1f s" $tag $seconds]
    return $output
}

# The detector's leakage from the fixture's operating-point check, within 5% of 1 nA
proc check_leakage {tag output} {
    set leakage [dict get [read_figures $output leakage_na] leakage_na]
    if {abs($leakage - 1.0) > 0.05} { error "$tag: the detector leaks $leakage nA, 1 nA was asked" }
}

# Deck head with the kit, the cells and the channel in its fixture, all controls from sources
proc channel_deck {title stimulus controls} {
    global env root
    set fixture [string map [list {$ROOT} $root] [read_text [file join $root benches fixture.spice]]]
    set text "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append text ".include [file join $root design ginger_peak.spice]\n\n$fixture\n"
    append text "[read_text [file join $root benches leakage_check.spice]]\n"
    append text "xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast\n"
    append text "+ vdda vddd fixture ileak=1n\n\n$stimulus\n"
    foreach {pin level} $controls {
        append text "v$pin $pin 0 $level\n"
    }
    return $text
}

# Charge pulses of 20 ns as a PWL current into the detector node, {start_seconds charge_fc ...}
proc charge_pulses {pulses} {
    set points "0 0"
    foreach {start charge} $pulses {
        set current [expr {$charge * 1e-15 / 20e-9}]
        append points [format " %.6g 0 %.6g %.6g %.6g %.6g %.6g 0" $start [expr {$start + 1e-9}] $current \
            [expr {$start + 20e-9}] $current [expr {$start + 21e-9}]]
    }
    return "iq in 0 pwl($points)"
}

if {[info script] eq $::argv0} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDDD PDK_ROOT} {
        if {![info exists env($name)]} { fail "$name is not set" }
    }
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    set env(PDK) ihp-sg13g2
    set vddd $env(SIGNOFF_VDDD)
    set started [clock milliseconds]

    # Kit models on one thread
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {[catch {read_text $kit} init]} { fail "cannot read $kit" }
    write_file [file join $folder .spiceinit] "$init\nset num_threads=1\n"
    cd $folder

    set tracking {sample_a {{vddd}} sample_b {{vddd}} bleed_a {{vddd}} bleed_b {{vddd}} select_b 0 atest_en 0
        csa_reset 0 csa_fast 0}

    # FRONT END: CSA, SHAPER, TRIGGER STAGE AND OVERLOAD COMPARATOR
    # Both cells track throughout. The small event stays inside the Krummenacher pair's linear range for its
    # return, and the large one gives the gains and the return slew. A ramp of current then trips the
    # overload comparator slowly, and the overload charge gives the ceilings and the comparator's delay.
    set vectors {xbench.xdut.csa_out xbench.xdut.shaped xbench.xdut.xtrigger.fast trigger xbench.vbl xbench.vth over}
    set stimulus [charge_pulses [list 2e-6 $charge_small_fc 30e-6 $charge_large_fc 70e-6 $charge_overload_fc]]
    append stimulus "\niramp in 0 pwl(0 0 45u 0 45.02u ${ramp_na}n 53u ${ramp_na}n 53.02u 0)"
    set text [channel_deck "model: CSA, shaper, trigger stage and overload comparator in the channel" $stimulus $tracking]
    append text ".control\nsave [join $vectors]\ntran 5n 73u\n"
    append text "wrdata front.dat [join [lmap vector $vectors {string cat v( $vector )}]]\n.endc\n.end\n"
    file delete front.dat
    if {[catch {
        check_leakage front [run_deck front $text]
        set front [fit_front [read_wrdata front.dat [llength $vectors]] $charge_small_fc $charge_large_fc $vddd]
    } message]} { fail "front end: $message" }

    # PEAK DETECTOR AND OUTPUT BUFFER
    # The shaper is replaced by a source with a 1 kohm output resistance: a ramp at 0.2 V/us for the
    # tracking lag, then a CR-RC2 pulse of 250 mV, a level the compared run does not use.
    set ramp 0.2
    set peak_us 2.8
    set hold_us 4.9
    set points "0 0.7 0.5u 0.7 1u 0.8 1.5u 0.8 2u 0.7 2.5u 0.7"
    for {set step 1} {$step <= 225} {incr step} {
        set time [expr {$step * 20e-9}]
        set level [expr {0.7 + 0.25 * pow($time / 0.94e-6, 2) * exp(2.0 - $time / 0.47e-6)}]
        append points [format " %.6g %.6f" [expr {2.5e-6 + $time}] $level]
    }
    set text "model: peak detector and output buffer\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n\n"
    append text "* SUPPLIES AND BIAS\nvsupply_a supply_a 0 {vdd}\nrsupply_a supply_a vdda 1\n"
    append text "vsupply_d supply_d 0 {vddd}\nrsupply_d supply_d vddd 1\n"
    append text "iref vdda ibias 10u\nrref vdda ibias 10meg\n"
    append text "xbias ibias vref vtrip vrelease ib_csa ib_shaper ib_trigger ib_peak ib_buffer ib_overload vdda 0 bias\n\n"
    append text "* SHAPED INPUT\nvin source 0 pwl($points)\nrin source shaped 1k\ncw_shaped shaped 0 100f\n\n"
    append text "* BLOCKS\nxpeak shaped held sample_a_pin sample_b_pin bleed_a_pin bleed_b_pin select_b_pin ib_peak vdda vddd 0 peak_detector\n"
    append text "cw_held held 0 50f\nxbuffer held out atest atest_en_pin ib_buffer vdda vddd 0 output_buffer\n"
    append text "cout out 0 10p\ncatest atest 0 10p\n\n"
    append text "* CONTROLS: CELL A TRACKS, PEAKS FROM $peak_us US, HOLDS FROM $hold_us US\n"
    append text "vsample_a sample_a 0 pwl(0 {vddd} ${hold_us}u {vddd} [expr {$hold_us + 0.002}]u 0)\n"
    append text "vbleed_a bleed_a 0 pwl(0 {vddd} ${peak_us}u {vddd} [expr {$peak_us + 0.002}]u 0)\n"
    append text "vsample_b sample_b 0 {vddd}\nvbleed_b bleed_b 0 {vddd}\nvselect_b select_b 0 0\nvatest_en atest_en 0 0\n"
    foreach pin {sample_a sample_b bleed_a bleed_b select_b atest_en} {
        append text "r$pin $pin ${pin}_pin 1k\n"
    }
    append text ".control\nsave shaped held out\ntran 5n 7.5u\nwrdata hold.dat v(shaped) v(held) v(out)\n.endc\n.end\n"
    file delete hold.dat
    if {[catch {
        run_deck hold $text
        set hold [fit_hold [read_wrdata hold.dat 3] $ramp $peak_us $hold_us]
    } message]} { fail "peak detector: $message" }

    # PARAMETERS
    set parameters [dict merge $front $hold]
    dict for {name value} $parameters {
        puts [format "# %s = %.6g" $name $value]
    }
    write_file model_parameters.svh [parameter_text $parameters]

    # MODEL
    set sources [lsort [glob -directory [file join $root model] *.sv]]
    if {[llength $sources] == 0} { fail "no model sources" }
    if {[catch {
        exec iverilog -g2012 -DMODEL_PARAMETERS -I $folder -o model.vvp {*}$sources [file join $root benches model_bench.sv]
        set output [exec vvp -n model.vvp]
        write_file model.log $output
        set levels [read_levels $output]
        if {![dict exists $levels [expr {double($charge_compared_fc)}]]} { error "no model level at $charge_compared_fc fC" }
        set model_level [dict get $levels [expr {double($charge_compared_fc)}]]
        set gain [slope $levels]
    } message]} { fail "model: $message" }

    # TRANSISTORS AT THE COMPARED CHARGE
    # The controls are those of the transfer bench: cell A tracks, peaks from 2.3 us and holds from 4.0 us.
    set controls [dict merge $tracking {sample_a {pwl(0 {vddd} 4u {vddd} 4.002u 0)}
        bleed_a {pwl(0 {vddd} 2.3u {vddd} 2.302u 0)}}]
    set text [channel_deck "model: the channel's held level for $charge_compared_fc fC" \
        [charge_pulses [list 2e-6 $charge_compared_fc]] $controls]
    append text ".control\nsave out\ntran 5n 6.5u\nmeas tran base find v(out) at=1.9u\nmeas tran held find v(out) at=6u\n"
    append text "let level_mv = (held - base) * 1000\necho \"transistor_level_mv = \$&level_mv\"\n.endc\n.end\n"
    if {[catch {
        set output [run_deck channel $text]
        check_leakage channel $output
        set transistor_level [dict get [read_figures $output transistor_level_mv] transistor_level_mv]
        set agreement [agreement_pct $model_level $transistor_level]
    } message]} { fail "channel: $message" }

    # FIGURES
    dict for {charge level} $levels {
        puts [format "# model level at %g fC = %.3f mV" $charge $level]
    }
    puts [format "transistor_held_20fc_mv = %.3f" $transistor_level]
    puts [format "held_20fc_mv = %.3f" $model_level]
    puts [format "gain_mv_per_fc = %.4f" $gain]
    puts [format "agreement_pct = %.3f" $agreement]
    puts [format "# the bench ran in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}
