# Long records on the channel model, too long for CI.
# usage (from the project root): tclsh benches/model_records.tcl transfer MODEL_RUN
#                                tclsh benches/model_records.tcl rate
# MODEL_RUN is the out folder of `signoff sim ... model`, whose corner folders hold model_parameters.svh.

source [file join [file dirname [info script]] linearity.tcl]

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

set build build/records
set model_sources [lsort [glob -directory model *.sv]]

# TRANSFER: 0.5 TO 40 FC IN 0.5 FC STEPS AT EACH CORNER'S PARAMETERS
proc transfer {run} {
    global build model_sources
    foreach corner {typical slow_cold fast_hot} {
        set folder [file join $run spec model $corner]
        if {![file readable [file join $folder model_parameters.svh]]} { fail "no model parameters in $folder" }
        set binary [file join $build transfer_$corner.vvp]
        exec iverilog -g2012 -DMODEL_PARAMETERS -DCHARGE_STEP_FC=0.5 -DCHARGE_COUNT=80 -I $folder -o $binary \
            {*}$model_sources benches/model_bench.sv
        set points {}
        foreach {- charge level} [regexp -all -inline -line {^level (\S+) (\S+)$} [exec vvp -n $binary]] {
            lappend points [list $charge $level]
        }
        if {[llength $points] != 80} { fail "$corner: the model printed [llength $points] levels of 80" }

        set table [open [file join $build transfer_$corner.txt] w]
        foreach point $points { puts $table $point }
        close $table

        # the line over the specified range, 1 to 30 fC, and the deviation from it over the whole record
        set inside {}
        foreach point $points {
            if {[lindex $point 0] >= 1.0 && [lindex $point 0] <= 30.0} { lappend inside $point }
        }
        lassign [fit_line $inside] gain offset
        set full_scale [expr {30.0 * $gain + $offset}]
        set worst_outside 0.0
        foreach point $points {
            lassign $point charge level
            set deviation [expr {abs($level - ($gain * $charge + $offset))}]
            if {$charge > 30.0 && $deviation > $worst_outside} { set worst_outside $deviation }
        }
        puts [format "%-10s gain %.3f mV/fC, nonlinearity %.3f %% of %.1f mV over 1 to 30 fC,\
            worst deviation above 30 fC %.2f mV, 0.5 fC %.2f mV, 40 fC %.1f mV" $corner $gain \
            [nonlinearity $inside $gain $offset] $full_scale $worst_outside [lindex $points 0 1] [lindex $points end 1]]
    }
}

# RATE: POISSON ARRIVALS FROM FIXED SEEDS THROUGH THE SEQUENCER AND ITS TESTER
# Each stream is one Icarus run of the sequencer bench in its record mode, at the typical parameters.
set streams {
    {rate_kcps 1  charge_fc 4.8 events 150}
    {rate_kcps 5  charge_fc 4.8 events 400}
    {rate_kcps 20 charge_fc 4.8 events 1000}
    {rate_kcps 5  charge_fc 0   events 400}
}

proc rate {} {
    global build model_sources streams
    set binary [file join $build rate.vvp]
    exec iverilog -g2012 -DRECORD -o $binary {*}$model_sources rtl/sequencer.sv benches/tester.sv \
        benches/sequencer_bench.sv
    set pipes {}
    foreach stream $streams {
        set arguments {}
        dict for {name value} $stream { lappend arguments +$name=$value }
        lappend pipes [open |[list vvp -n $binary {*}$arguments +seed=1 2>@1]]
    }
    foreach pipe $pipes stream $streams {
        set text [read $pipe]
        if {[catch {close $pipe} message]} { fail "stream $stream: $message" }
        set summary [regexp -all -inline -line {^#.*$} $text]
        if {[llength $summary] < 4} { fail "stream $stream printed no summary:\n$text" }
        puts [join $summary "\n"]
        puts ""
    }
}

file mkdir $build
switch -- [lindex $argv 0] {
    transfer {
        if {[llength $argv] != 2} { fail "usage: model_records.tcl transfer MODEL_RUN" }
        transfer [lindex $argv 1]
    }
    rate { rate }
    default { fail "usage: model_records.tcl transfer MODEL_RUN | rate" }
}
