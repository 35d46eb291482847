set out [lindex $argv end]
file mkdir $out
cd $out
units microns

# A cell left by an earlier run would be read back and drawn over
file delete -force peak_detector.mag
load peak_detector

# RULES OF THIS LAYOUT
set gap 1.0            ;# between devices in a row
set well_gap 3.0       ;# between wells of different nets
set pitch 0.7          ;# channel track pitch
set track 0.3          ;# channel track and M4 stub width
set stub 0.2           ;# M2 stub width, that of the generator's contact strips
set band 2.5           ;# between a row and a channel
set trunk_pitch 1.4    ;# vertical trunks in a band
set cap_size 36.5      ;# 2 pF

proc snap {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
        [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Vias from layer first to layer last at one point, with pads between
proc stack {x y first last} {
    set vias {via1 via2 via3 via4}
    set metals {m1 m2 m3 m4 m5}
    for {set i $first} {$i < $last} {incr i} {
        if {$i > $first} { square [lindex $metals [expr {$i - 1}]] $x $y 0.4 }
        square [lindex $vias [expr {$i - 1}]] $x $y 0.2
    }
    square [lindex $metals [expr {$last - 1}]] $x $y 0.4
}

# DEVICE CELLS
# Each generated cell is measured once: its box and its pin labels in its own frame.
array set cells {}
proc device_cell {model w l} {
    global cells
    set key "$model/$w/$l"
    if {![info exists cells($key)]} {
        set name [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 m 1 topc 0 botc 1 guard 0]
        load $name
        select top cell
        set bbox [box values]
        set pins {}
        foreach pin {D S G} {
            findlabel $pin
            lappend pins $pin [lrange [box values] 0 1]
        }
        set cells($key) [list $name $bbox $pins]
        load peak_detector
    }
    return $cells($key)
}

# NETLIST
# A device is: name model w l drain gate source well. The well names the nwell
# island of a PMOS (its bulk net first), or is "sub" for an NMOS.
proc fingers {prefix model w l first second common well count} {
    set list [list [list ${prefix}_dummy1 $model $w $l $common $common $common $well]]
    for {set i 0} {$i < $count} {incr i} {
        lassign [expr {$i % 2 == 0 ? $first : $second}] name drain gate
        lappend list [list ${name}_$i $model $w $l $drain $gate $common $well]
    }
    lappend list [list ${prefix}_dummy2 $model $w $l $common $common $common $well]
    return $list
}

proc hold_cell {c} {
    set p sg13_hv_pmos
    set n sg13_hv_nmos
    set vdda [list vdda $c/cell]
    set row0 {}
    lappend row0 [list xmcs $p 1 0.45 $c/drive $c/bleedb $c/sourcec $vdda]
    lappend row0 [list xmoff $p 2 0.45 $c/gate $c/sample vdda $vdda]
    lappend row0 [list xmtc $p 0.5 2 $c/gate pbias vdda $vdda]
    lappend row0 [list xmpx $p 2 1 $c/gate $c/gate vdda $vdda]
    lappend row0 [list xmpo $p 2 1 $c/guard $c/gate vdda $vdda]
    lappend row0 [list xmcl $p 9 2 $c/sourcec pbias vdda $vdda]
    foreach i {1 2 3} { lappend row0 [list xmt$i $p 10 2 $c/tail pbias vdda $vdda] }
    foreach i {1 2 3 4 5 6 7 8} { lappend row0 [list xmbt$i $p 10 2 $c/btail pbias vdda $vdda] }

    set row1 [list [list xmny $n 1 2 $c/gate $c/drive vss sub] [list xmnx $n 1 2 $c/drive $c/drive vss sub]]
    lappend row1 {*}[fingers xmn1 $n 2 8 [list xmn1a $c/mirror $c/mirror] [list xmn1b $c/drive $c/mirror] vss sub 4]
    lappend row1 [list xmbl $n 4 4 $c/sinkb ib vss sub]
    lappend row1 [list xmbs $n 1 0.45 $c/guard $c/bleed $c/sinkb sub]
    lappend row1 [list xmg $n 1 0.45 $c/guard $c/sampleb $c/out sub]
    lappend row1 {*}[fingers xmn3 $n 4 2 [list xmn3a $c/bmirror $c/bmirror] [list xmn3b $c/out $c/bmirror] vss sub 4]
    lappend row1 [list xmh $n 1 0.45 $c/hold $c/sample $c/guard sub]
    lappend row1 [list xmd $n 1 0.45 $c/hold $c/sampleb $c/hold sub]

    set row2 [fingers xm $p 10 2 [list xm1 $c/mirror in] [list xm2 $c/drive $c/out] $c/tail [list $c/tail $c/tail bottom] 8]
    lappend row2 {*}[fingers xmb $p 10 1 [list xmb1 $c/bmirror $c/hold] [list xmb2 $c/out $c/out] $c/btail [list $c/btail $c/btail top] 8]
    return [list $row0 $row1 $row2]
}

# Level shifter from vddd to vdda: devices of row 0 (vdda), of the vddd well, and of row 1
proc shifter {name in y yb} {
    set p sg13_hv_pmos
    set n sg13_hv_nmos
    set ab ${name}_ab
    set side [string index $name 0]
    set upper [list [list ${name}_xmp1 $p 0.5 1 $yb $y vdda [list vdda $side/main]] \
                   [list ${name}_xmp2 $p 0.5 1 $y $yb vdda [list vdda $side/main]]]
    set core [list [list ${name}_xmpi $p 2 0.4 $ab $in vddd [list vddd $side/core top]]]
    set lower [list [list ${name}_xmni $n 1 0.45 $ab $in vss sub] \
                   [list ${name}_xmn1 $n 4 0.45 $yb $in vss sub] \
                   [list ${name}_xmn2 $n 4 0.45 $y $ab vss sub]]
    return [list $upper $core $lower]
}

# Centre devices of each side, outward from the centre line: row 0 on vdda,
# then the vddd well, and row 1
proc centre_side {side} {
    set p sg13_hv_pmos
    set n sg13_hv_nmos
    set row0 {}
    set core {}
    set row1 {}
    if {$side eq "a"} {
        lappend row0 [list xmpa $p 4 0.45 held sel A/out [list vdda A/main]]
        lappend row1 [list xmna $n 2 0.45 held selb A/out sub]
        set shifters [list [list A_sample sample_a A/sample A/sampleb] \
                          [list A_bleed bleed_a A/bleed A/bleedb] \
                          [list A_select select_b sel selb]]
    } else {
        lappend row0 [list xmpbb $p 4 0.45 held selb B/out [list vdda B/main]]
        lappend row1 [list xmnb $n 2 0.45 held sel B/out sub]
        set shifters [list [list B_sample sample_b B/sample B/sampleb] \
                          [list B_bleed bleed_b B/bleed B/bleedb]]
    }
    foreach s $shifters {
        lassign [shifter {*}$s] upper lower_core lower
        lappend row0 {*}$upper
        lappend core {*}$lower_core
        lappend row1 {*}$lower
    }
    if {$side eq "b"} {
        lappend row0 [list xmpb $p 10 2 pbias pbias vdda [list vdda B/main]]
        foreach i {1 2 3 4 5} { lappend row1 [list xmib$i $n 4 4 ib ib vss sub] }
        lappend row1 [list xmpr $n 4 4 pbias ib vss sub]
    }
    return [list $row0 $core $row1]
}

# PLACEMENT
# Positions are distances u from the centre line. Side A is the mirror image of
# side B: x = -u and every device flipped.
set half_band [expr {6 * $trunk_pitch}]
# Devices of one row from start outward, a well gap between different wells; returns the row's end
proc place_row {side r devices start} {
    global placed gap well_gap
    set u $start
    set previous ""
    foreach d $devices {
        lassign [device_cell [lindex $d 1] [lindex $d 2] [lindex $d 3]] name bbox
        set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
        set well [lindex $d 7 1]
        if {$previous ne "" && $well ne $previous} { set u [expr {$u + $well_gap}] }
        set previous $well
        lappend placed($side,$r) [list $d [expr {$u + $width / 2.0}]]
        set u [expr {$u + $width + $gap}]
    }
    return $u
}

set centre_end 0
foreach side {a b} {
    lassign [centre_side $side] row0 core row1
    set centre($side,0) [concat $row0 $core]
    set centre($side,1) $row1
    foreach r {0 1} {
        set centre_end [expr {max($centre_end, [place_row $side $r $centre($side,$r) $half_band])}]
    }
}

set cell_band_start [expr {$centre_end + 1.0}]
set cell_start [expr {$cell_band_start + 20 * $trunk_pitch}]
set cell_end 0
foreach side {a b} {
    set c [string toupper $side]
    set rows [hold_cell $c]
    for {set r 0} {$r < 3} {incr r} {
        set cell_end [expr {max($cell_end, [place_row $side $r [lindex $rows $r] $cell_start])}]
    }
}

# Row heights from the tallest device, devices aligned on their lower edge
foreach r {0 1 2} {
    set height($r) 0
    foreach side {a b} {
        foreach item $placed($side,$r) {
            lassign [device_cell {*}[lrange [lindex $item 0] 1 3]] name bbox
            set height($r) [expr {max($height($r), [lindex $bbox 3] - [lindex $bbox 1])}]
        }
    }
}

# PINS
# Drains and sources go up on Metal2 into the channel above their row; gates go
# down on Metal4 into the channel below. Channel r lies under row r.
proc net_role {net} {
    if {[regexp {^[AB]([/_].*)$} $net all rest]} { return "*$rest" }
    if {[regexp {^(.*)_[ab]$} $net all rest]} { return "${rest}_*" }
    return $net
}

set pins {}
foreach side {a b} {
    foreach r {0 1 2} {
        foreach item $placed($side,$r) {
            lassign $item d u
            lassign $d inst model w l drain gate source well
            lassign [device_cell $model $w $l] name bbox local
            set sign [expr {$side eq "a" ? -1 : 1}]
            set xc [expr {$sign * $u}]
            set lx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
            foreach {pin net} [list D $drain S $source G $gate] {
                lassign [dict get $local $pin] px py
                set x [expr {$xc + $sign * ($px - $lx)}]
                set dy [expr {$py - [lindex $bbox 1]}]
                set channel [expr {$pin eq "G" ? $r : $r + 1}]
                lappend pins [list $net $channel $x $r $dy [expr {$pin eq "G" ? "gate" : "strip"}]]
            }
        }
    }
}

# TRUNKS
# A net that reaches more than one channel, or a port, gets a Metal4 trunk.
# Nets of one cell have theirs in the cell's band, the rest in the centre band.
set ports {in held sample_a sample_b bleed_a bleed_b select_b ib vdda vddd vss}
foreach pin $pins {
    lassign $pin net channel x
    dict lappend channels_of $net $channel
    dict lappend xs_of $net $x
}
# Tap strips and the hold plates join these nets too
foreach net {vdda vddd vss A/tail B/tail A/btail B/btail A/guard B/guard} {
    dict lappend channels_of $net -1 -2
}
set centre_nets {}
set band_nets {}
dict for {net list} $channels_of {
    set count [llength [lsort -unique $list]]
    if {$count < 2 && [lsearch $ports $net] < 0} { continue }
    if {[regexp {^([AB][/_]|sample_|bleed_)} $net]} {
        lappend band_nets [net_role $net]
    } else {
        lappend centre_nets $net
    }
}
# The one-way charging path is slow to shut off when its nodes carry wiring,
# so its trunks are placed nearest the cell.
set band_nets [lsort -unique $band_nets]
foreach role {*/drive */gate} {
    set band_nets [concat [lsearch -all -inline -not -exact $band_nets $role] [list $role]]
}
if {[llength $band_nets] > 20 || [llength $centre_nets] > 11} {
    error "trunks do not fit their bands: [llength $band_nets] and [llength $centre_nets]"
}
set i 0
foreach role $band_nets {
    set u [expr {$cell_band_start + ($i + 0.5) * $trunk_pitch}]
    foreach {side sign} {A -1 B 1} {
        if {[string index $role 0] eq "*"} {
            set net $side[string range $role 1 end]
        } else {
            set net [string map [list * [string tolower $side]] $role]
        }
        if {[dict exists $xs_of $net]} { dict set trunk_x $net [expr {$sign * $u}] }
    }
    incr i
}
set centre_nets [lsort $centre_nets]
set i 0
foreach net $centre_nets {
    dict set trunk_x $net [expr {($i - ([llength $centre_nets] - 1) / 2.0) * $trunk_pitch}]
    incr i
}

# CHANNELS
# Each net gets one Metal3 track in each channel that it reaches, from its
# leftmost to its rightmost pin or trunk. The twin nets of cells A and B share
# a slot, so the routing is as symmetric as the placement.
set cap_u [expr {$cell_end + 3.0 + ($cap_size + 1.2) / 2.0}]
set hold_u [expr {$cell_end + 1.5}]
foreach pin $pins {
    lassign $pin net channel x
    dict lappend span "$net $channel" $x
}
foreach side {A B} sign {-1 1} {
    dict lappend span "$side/hold 2" [expr {$sign * $hold_u}]
}
dict for {key xs} $span {
    lassign $key net channel
    if {[dict exists $trunk_x $net]} { lappend xs [dict get $trunk_x $net] }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    dict set interval $key [list $x1 $x2]
    dict lappend by_role($channel) [net_role $net] $net
}
foreach channel {0 1 2 3} {
    set used {}
    set slots($channel) 0
    foreach role [lsort [dict keys $by_role($channel)]] {
        set nets [dict get $by_role($channel) $role]
        for {set s 0} {1} {incr s} {
            set free 1
            foreach net $nets {
                lassign [dict get $interval "$net $channel"] x1 x2
                foreach other $used {
                    lassign $other os ox1 ox2
                    if {$os == $s && $x1 < $ox2 + 0.5 && $ox1 < $x2 + 0.5} { set free 0 }
                }
            }
            if {$free} break
        }
        foreach net $nets {
            lassign [dict get $interval "$net $channel"] x1 x2
            lappend used [list $s $x1 $x2]
            dict set slot "$net $channel" $s
        }
        set slots($channel) [expr {max($slots($channel), $s + 1)}]
    }
}

# VERTICAL PLAN
set y 0
for {set k 0} {$k < 4} {incr k} {
    set channel_y($k) [expr {$y + 0.8}]
    set y [expr {$y + 1.6 + $slots($k) * $pitch}]
    if {$k < 3} {
        set y [expr {$y + $band}]
        set row_y($k) $y
        set y [expr {$y + $height($k) + $band}]
    }
}
set top_y $y
proc slot_y {net channel} {
    global channel_y slot pitch
    return [expr {$channel_y($channel) + [dict get $slot "$net $channel"] * $pitch + $pitch / 2.0}]
}

# DEVICES
foreach side {a b} {
    foreach r {0 1 2} {
        foreach item $placed($side,$r) {
            lassign $item d u
            lassign [device_cell {*}[lrange $d 1 3]] name bbox
            set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
            set x1 [expr {$side eq "a" ? -$u - $width / 2.0 : $u - $width / 2.0}]
            box values [snap $x1] [snap $row_y($r)] [snap $x1] [snap $row_y($r)]
            if {$side eq "a"} { getcell $name h } else { getcell $name }
        }
    }
}

# WELLS AND TAPS
# Every PMOS well gets an n+ tap strip on its bulk net, every NMOS row a p+
# strip on vss; the strip's Metal1 runs on to the net's trunk.
foreach side {a b} {
    foreach r {0 1 2} {
        foreach item $placed($side,$r) {
            lassign $item d u
            lassign [device_cell {*}[lrange $d 1 3]] name bbox
            set half [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]
            set sign [expr {$side eq "a" ? -1 : 1}]
            set well [lindex $d 7]
            if {$well eq "sub"} { set well [list vss $side/sub$r bottom] }
            lassign $well net island where
            if {$where eq ""} { set where bottom }
            set key "$r $net $island $where"
            set xa [expr {$sign * $u - $half}]
            set xb [expr {$sign * $u + $half}]
            if {[info exists wells($key)]} {
                lassign $wells($key) xa0 xb0
                set wells($key) [list [expr {min($xa, $xa0)}] [expr {max($xb, $xb0)}]]
            } else {
                set wells($key) [list $xa $xb]
            }
        }
    }
}
foreach key [array names wells] {
    lassign $key r net island where
    lassign $wells($key) x1 x2
    set pmos [expr {$net ne "vss"}]
    set ys [expr {$where eq "top" ? $row_y($r) + $height($r) + 1.25 : $row_y($r) - 1.25}]
    if {$pmos} {
        set top [expr {$where eq "top" ? $ys + 1.0 : $row_y($r) + $height($r) + 0.3}]
        rect nwell [expr {$x1 - 1.0}] [expr {min($ys - 1.0, $row_y($r) - 0.3)}] [expr {$x2 + 1.0}] $top
        rect hvnsd [expr {$x1 - 0.2}] [expr {$ys - 0.3}] [expr {$x2 + 0.2}] [expr {$ys + 0.3}]
        rect hvnsc [expr {$x1}] [expr {$ys - 0.1}] [expr {$x2}] [expr {$ys + 0.1}]
    } else {
        rect hvpsd [expr {$x1 - 0.2}] [expr {$ys - 0.3}] [expr {$x2 + 0.2}] [expr {$ys + 0.3}]
        rect hvpsc [expr {$x1}] [expr {$ys - 0.1}] [expr {$x2}] [expr {$ys + 0.1}]
    }
    set tx [dict get $trunk_x $net]
    rect m1 [expr {min($x1, $tx - 0.3)}] [expr {$ys - 0.2}] [expr {max($x2, $tx + 0.3)}] [expr {$ys + 0.2}]
    stack $tx $ys 1 4
    dict lappend trunk_ys $net $ys
}

# STUBS AND TRACKS
foreach pin $pins {
    lassign $pin net channel x r dy kind
    set py [expr {$row_y($r) + $dy}]
    set sy [slot_y $net $channel]
    if {$kind eq "gate"} {
        rect m2 [expr {$x - 0.1}] [expr {$py + 0.1}] [expr {$x + 0.1}] [expr {$py - 0.7}]
        stack $x $py 2 4
        rect m4 [expr {$x - $track / 2}] [expr {$sy - 0.2}] [expr {$x + $track / 2}] $py
        square via3 $x $sy 0.2
    } else {
        rect m2 [expr {$x - $stub / 2}] $py [expr {$x + $stub / 2}] [expr {$sy + 0.2}]
        square via2 $x $sy 0.2
    }
}
dict for {key range} $interval {
    lassign $key net channel
    lassign $range x1 x2
    set sy [slot_y $net $channel]
    rect m3 [expr {$x1 + 0.1}] [expr {$sy - $track / 2}] [expr {$x2 - 0.1}] [expr {$sy + $track / 2}]
    if {[dict exists $trunk_x $net]} {
        square via3 [dict get $trunk_x $net] $sy 0.2
        dict lappend trunk_ys $net $sy
    }
}

# HOLD CAPACITORS
# Each hold node runs on one Metal3 track to its capacitor's top plate. A Metal5
# plate on the guard net covers the track, so the switched lines below and
# beside it couple into the guard and not into the hold node.
set capacitor [magic::gencell_makecell sg13g2::cap_cmim w $cap_size l $cap_size]
load $capacitor
select top cell
lassign [box values] cx1 cy1 cx2 cy2
load peak_detector
set cap_half [expr {($cx2 - $cx1) / 2.0}]
foreach side {A B} sign {-1 1} {
    set hy [slot_y $side/hold 2]
    set hx [expr {$sign * $hold_u}]
    set cx [expr {$sign * $cap_u}]
    box values [snap [expr {$cx - $cap_half}]] [snap [expr {$hy - ($cy2 - $cy1) / 2.0}]] \
        [snap [expr {$cx - $cap_half}]] [snap [expr {$hy - ($cy2 - $cy1) / 2.0}]]
    if {$sign < 0} { getcell $capacitor h } else { getcell $capacitor }

    stack $hx $hy 3 5
    square m5 $hx $hy 1.6
    square via5 $hx $hy 1.0
    square m6 $hx $hy 2.0
    rect m6 $hx [expr {$hy - 1.0}] $cx [expr {$hy + 1.0}]

    set gx [dict get $trunk_x $side/guard]
    set plate_end [expr {$hx - $sign * 2.0}]
    lassign [dict get $interval "$side/hold 2"] x1 x2
    set plate_start [expr {$sign < 0 ? $x2 : $x1}]
    rect m5 $plate_start [expr {$hy - 1.0}] $plate_end [expr {$hy + 1.0}]
    rect m5 [expr {$gx - $sign * 0.4}] [expr {$hy - 0.3}] $plate_start [expr {$hy + 0.3}]
    square via4 $gx $hy 0.2
    dict lappend trunk_ys $side/guard $hy

    set vy [expr {$hy - 12.0}]
    set vx [dict get $trunk_x vss]
    rect m5 $vx [expr {$vy - 1.0}] $cx [expr {$vy + 1.0}]
    square via4 $vx $vy 0.2
    dict lappend trunk_ys vss $vy
}

# TRUNKS AND PORTS
dict for {net x} $trunk_x {
    if {![dict exists $trunk_ys $net]} continue
    set ys [dict get $trunk_ys $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {[lsearch $ports $net] >= 0} { set y2 $top_y }
    rect m4 [expr {$x - 0.2}] [expr {$y1 - 0.3}] [expr {$x + 0.2}] [expr {$y2 + 0.3}]
}
set index 0
foreach net $ports {
    set x [dict get $trunk_x $net]
    box values [snap [expr {$x - 0.2}]] [snap [expr {$top_y - 0.1}]] [snap [expr {$x + 0.2}]] [snap [expr {$top_y + 0.3}]]
    label $net c metal4
    port make [incr index]
}

select top cell
puts "peak_detector: [box values]"
save peak_detector
gds write peak_detector.gds
quit -noprompt
