# Elbal core layout

file mkdir build/layout build/gds
cd build/layout

# Start from empty cells, since load would read the last run's views
foreach view [glob -nocomplain *.mag] {
    file delete $view
}
units microns
drc off

# Device sizes (MOS w is the width of one finger)
set mcg_size    {w 8 l 0.45 nf 8}
set msink_size  {w 9.375 l 0.45 nf 8}
set mcs_size    {w 9 l 0.45 nf 8}
set ma_size     {w 12.5 l 0.6 nf 4}
set mb_size     {w 12.5 l 0.8 nf 4}
set mbld_size   {w 12.5 l 0.8 nf 4}
set mf_size     {w 2.5 l 0.45 nf 1}
set mfd_size    {w 2.5 l 0.45 nf 1}
set rsink_size  {w 2 l 6}
set rcs_size    {w 0.5 l 10}
set rf_size     {w 0.5 l 100}
set rload_size  {w 4 l 6.5}
set cin_size    {w 70 l 70}
set cf_size     {w 20 l 20}
set cphase_size {w 10 l 10}

# Bias block origin
set bias_x 0
set bias_y 0

set geometry {}

# Draw one device with the kit's generator into a cell of its own
proc device {kind cell parameters} {
    set parameters [dict merge [sg13g2::${kind}_defaults] $parameters]
    set parameters [sg13g2::${kind}_check $parameters]
    load $cell -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw $parameters
    property library sg13g2
    property gencell $kind
    property parameters $parameters
    save $cell
    puts "elbal: drew $cell ($kind)"
}

# Read a device's label centres and half size once, before the top cell is loaded
# Reset the box after every load: headless, findlabel fails while the box is in another cell.
proc survey {cell} {
    load $cell -silent
    select top cell
    set box [box values]
    select clear
    dict set ::geometry $cell half [list [expr {([lindex $box 2] - [lindex $box 0]) / 2.0}] \
                                          [expr {([lindex $box 3] - [lindex $box 1]) / 2.0}]]
    foreach name {D0 S1 G D S R1 R2} {
        load $cell -silent
        box values 0 0 0 0
        if {[catch {findlabel $name}]} continue
        set box [box values]
        dict set ::geometry $cell $name [list [lindex $box 0] [lindex $box 1]]
    }
}

# Centre of a device's port label, in the device's own um
# A label not surveyed yet is read from its cell, which leaves that cell loaded.
proc terminal {cell name} {
    if {![dict exists $::geometry $cell $name]} {
        load $cell -silent
        box values 0 0 0 0
        findlabel $name
        set box [box values]
        dict set ::geometry $cell $name [list [lindex $box 0] [lindex $box 1]]
    }
    return [dict get $::geometry $cell $name]
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell instance x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $instance
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Paint several vias over one box
proc vias {types x1 y1 x2 y2} {
    foreach type $types {
        rect $type $x1 $y1 $x2 $y2
    }
}

# Paint a wide via region as bars 0.8 um wide
# Cut arrays over 3 by 3 need a wider pitch (V3.b1), so big regions are split into bars.
proc via_bars {type x1 y1 x2 y2} {
    for {set x $x1} {$x < $x2 - 0.1} {set x [expr {$x + 1.6}]} {
        rect $type $x $y1 [expr {min($x + 0.8, $x2)}] $y2
    }
}

# Stack vias from metal "from" up to metal "to" (6 is TopMetal1) on a square pad at x y
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            rect via5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
            rect m6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
            rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        } else {
            rect m$level [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
            rect m[expr {$level + 1}] [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
            rect via$level [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        }
    }
}

# Read the drain or source strip positions of an nmos cell
proc strips {cell kind} {
    set fingers [dict get $::fingers $cell]
    if {$fingers == 1} {
        set name [expr {$kind eq "drain" ? "D" : "S"}]
        return [list [lindex [terminal $cell $name] 0]]
    }
    set first_drain [lindex [terminal $cell D0] 0]
    set first_source [lindex [terminal $cell S1] 0]
    set pitch [expr {2 * ($first_source - $first_drain)}]
    set result {}
    if {$kind eq "drain"} {
        for {set k 0} {$k <= $fingers / 2} {incr k} {
            lappend result [expr {$first_drain + $k * $pitch}]
        }
    } else {
        for {set k 0} {$k < $fingers / 2} {incr k} {
            lappend result [expr {$first_source + $k * $pitch}]
        }
    }
    return $result
}

# Via2 on the drain or source strips of a placed nmos, under a Metal3 strap
proc strap {cell x y kind y1 y2} {
    set xs [strips $cell $kind]
    foreach s $xs {
        rect via2 [expr {$x + $s - 0.1}] [expr {$y + $y1}] [expr {$x + $s + 0.1}] [expr {$y + $y2}]
    }
    rect m3 [expr {$x + [lindex $xs 0] - 0.3}] [expr {$y + $y1 - 0.1}] \
        [expr {$x + [lindex $xs end] + 0.3}] [expr {$y + $y2 + 0.1}]
}

# Via2 on the top or bottom gate bar of a placed nmos
proc gate_tap {cell x y side} {
    set gate [expr {$side * [gate_y $cell]}]
    set xs [strips $cell drain]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {[llength $xs] == 1} {
        set x1 -0.2
        set x2 0.2
    } else {
        set x1 [expr {$x1 + 0.3}]
        set x2 [expr {$x2 - 0.3}]
    }
    rect via2 [expr {$x + $x1}] [expr {$y + $gate - 0.1}] [expr {$x + $x2}] [expr {$y + $gate + 0.1}]
    rect m3 [expr {$x + $x1 - 0.1}] [expr {$y + $gate - 0.2}] [expr {$x + $x2 + 0.1}] [expr {$y + $gate + 0.2}]
}

# Strap one placed nmos: the upper terminal above its centre, the lower below, the top gate bar tapped
proc strap_device {cell x y upper lower reach} {
    strap $cell $x $y $upper 0.5 $reach
    strap $cell $x $y $lower -$reach -0.5
    gate_tap $cell $x $y 1
}

# Run a gate bus on Metal3 from the axis side to a Metal4 trunk that rises from the channel
proc gate_trunk {gate dx} {
    rect m3 [ax $dx] [expr {$gate - 0.2}] [ax -31] [expr {$gate + 0.2}]
    rect via3 [ax $dx] [expr {$gate - 0.2}] [ax [expr {$dx + 1}]] [expr {$gate + 0.2}]
    rect m4 [ax $dx] [expr {$::channel_top - 1.2}] [ax [expr {$dx + 1}]] [expr {$gate + 0.2}]
}

proc gate_y {cell} {
    return [lindex [terminal $cell G] 1]
}

# Half width and half height of a cell
proc half {cell} {
    return [dict get $::geometry $cell half]
}

# Via2 on a resistor end bar at x y, under a Metal3 pad
proc res_tap {cell x y end} {
    set bar [expr {$y + [lindex [terminal $cell $end] 1]}]
    set width [dict get $::res_width $cell]
    set reach [expr {max($width / 2.0 - 0.2, 0.13)}]
    rect via2 [expr {$x - $reach}] [expr {$bar - 0.18}] [expr {$x + $reach}] [expr {$bar + 0.1}]
    # Narrow bars fall short of the Metal2 area rule (M2.d), so widen them outwards.
    if {$width < 1} {
        if {$end eq "R1"} {
            rect m2 [expr {$x - 0.18}] [expr {$bar - 0.2}] [expr {$x + 0.18}] [expr {$bar + 0.3}]
        } else {
            rect m2 [expr {$x - 0.18}] [expr {$bar - 0.3}] [expr {$x + 0.18}] [expr {$bar + 0.2}]
        }
    }
    rect m3 [expr {$x - $reach - 0.1}] [expr {$bar - 0.3}] [expr {$x + $reach + 0.1}] [expr {$bar + 0.22}]
    return $bar
}

# Metal1 link between the guard rings of two cells side by side
proc ring_link {left_cell left_x right_cell right_x y} {
    set left_edge [expr {$left_x + [lindex [half $left_cell] 0] - 0.5}]
    set right_edge [expr {$right_x - [lindex [half $right_cell] 0] + 0.5}]
    rect m1 $left_edge [expr {$y - 0.4}] $right_edge [expr {$y + 0.4}]
}

# Metal1 from a guard ring out to a vss spine, then up to Metal4
proc ring_tie {cell x y spine_x} {
    set edge [expr {[lindex [half $cell] 0] - 0.5}]
    if {$spine_x < $x} {
        rect m1 [expr {$spine_x - 2}] [expr {$y - 0.5}] [expr {$x - $edge}] [expr {$y + 0.5}]
    } else {
        rect m1 [expr {$x + $edge}] [expr {$y - 0.5}] [expr {$spine_x + 2}] [expr {$y + 0.5}]
    }
    vias {via1 via2 via3} [expr {$spine_x - 0.5}] [expr {$y - 0.4}] [expr {$spine_x + 0.5}] [expr {$y + 0.4}]
}

# Generate the devices
set fingers {}
foreach {cell size} [list elbal_mcg $mcg_size elbal_msink $msink_size elbal_mcs $mcs_size \
                         elbal_ma $ma_size elbal_mb $mb_size elbal_mbld $mbld_size elbal_mf $mf_size elbal_mfd $mfd_size] {
    device sg13_hv_nmos $cell [dict merge $size {guard 1 conn_gates 1 viasrc 90 viadrn 90}]
    dict set fingers $cell [dict get $size nf]
}
set res_width {}
foreach {cell size} [list elbal_rsink $rsink_size elbal_rcs $rcs_size elbal_rf $rf_size elbal_rload $rload_size] {
    device rppd $cell [dict merge $size {bar 0}]
    dict set res_width $cell [dict get $size w]
}
# The Magic generator stops at 30 um a side, the kit's MIM limit is 5625 um2.
foreach {cell size} [list elbal_cin $cin_size elbal_cf $cf_size elbal_cphase $cphase_size] {
    device cap_cmim $cell [dict merge $size {wmax 75 lmax 75}]
}
foreach cell {elbal_mcg elbal_msink elbal_mcs elbal_ma elbal_mb elbal_mbld elbal_mf elbal_mfd
              elbal_rsink elbal_rcs elbal_rf elbal_rload elbal_cin elbal_cf elbal_cphase} {
    survey $cell
}

# Bias block (elbal_bias), drawn by bias_block with its lower-left corner at ox oy
# It leaves its nets as Metal3 stubs ending 2 um above its top edge.
set bias_W 330.0
set bias_H 230.0

# Bias drawing helpers, in block coordinates on the 5 nm grid

proc bias_g {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc bias_r {layer x1 y1 x2 y2} {
    global bias_ox bias_oy
    rect $layer [bias_g [expr {$bias_ox + $x1}]] [bias_g [expr {$bias_oy + $y1}]] \
        [bias_g [expr {$bias_ox + $x2}]] [bias_g [expr {$bias_oy + $y2}]]
}

# Rectangle of width w and height h centred on (x, y)
proc bias_c {layer x y w h} {
    bias_r $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc bias_put {cell inst x y} {
    global bias_ox bias_oy
    place $cell $inst [bias_g [expr {$bias_ox + $x}]] [bias_g [expr {$bias_oy + $y}]]
}

# Vertical and horizontal wires: layer, fixed coordinate, span, width
proc bias_v {layer x y1 y2 w} {
    bias_r $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] \
        [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}
proc bias_h {layer y x1 x2 w} {
    bias_r $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] \
        [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}

# Via2 on a 0.2 um Metal2 strip of a device (contact 0.2 wide, y1..y2) with Metal3 over it
proc bias_strip_via {x y1 y2} {
    bias_r via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    bias_r m3 [expr {$x - 0.1}] [expr {$y1 - 0.05}] [expr {$x + 0.1}] [expr {$y2 + 0.05}]
}

# Via2 on a gate bar (0.2 by 0.2 contact) with a 0.2 by 0.3 Metal3 pad
proc bias_gate_via {x y} {
    bias_c via2 $x $y 0.2 0.2
    bias_c m3 $x $y 0.2 0.3
}

# Metal2-Metal3-Metal4 stack (for a track or a pad) at (x, y)
proc bias_v3 {x y} {
    bias_c m3 $x $y 0.8 0.8
    bias_c via3 $x $y 0.4 0.4
    bias_c m4 $x $y 0.8 0.8
}
proc bias_v23 {x y} {
    bias_c m2 $x $y 0.8 0.6
    bias_c via2 $x $y 0.4 0.3
    bias_v3 $x $y
}
# Metal1 to Metal3 stack
proc bias_v12 {x y w h} {
    bias_c m1 $x $y [expr {$w + 0.2}] [expr {$h + 0.2}]
    bias_c m2 $x $y [expr {$w + 0.2}] [expr {$h + 0.2}]
    bias_c m3 $x $y [expr {$w + 0.2}] [expr {$h + 0.2}]
    bias_c via1 $x $y $w $h
    bias_c via2 $x $y $w $h
}

# Resistor head tied to its own guard ring (Metal1 bridge); dir 1 = top head, -1 = bottom head
proc bias_head_to_ring {x yhead dir} {
    if {$dir > 0} {
        bias_r m1 [expr {$x - 0.3}] $yhead [expr {$x + 0.3}] [expr {$yhead + 0.67}]
    } else {
        bias_r m1 [expr {$x - 0.3}] [expr {$yhead - 0.67}] [expr {$x + 0.3}] $yhead
    }
}

# Resistor head contact: via2 on the head's Metal2 and a Metal3 pad, wpad wide
proc bias_head_via {x yhead wpad} {
    set y [expr {$yhead - 0.04}]
    bias_c via2 $x $y [expr {$wpad - 0.1}] 0.2
    bias_c m3 $x $y $wpad 0.4
}

# MIM capacitor of side s centred on (cx, cy); top plate tab goes up at xt and
# ends in a Metal3/Metal4 pad centred on (xt + 1.8, T + 3.2), which is returned.
proc bias_cap {cell inst s cx cy xt} {
    bias_put $cell $inst $cx $cy
    set t [expr {$cy + $s / 2.0 - 0.2}]
    bias_r m6 [expr {$xt - 1.0}] [expr {$t - 0.3}] [expr {$xt + 1.0}] [expr {$t + 4.3}]
    bias_r via5 [expr {$xt - 0.6}] [expr {$t + 2.6}] [expr {$xt + 0.6}] [expr {$t + 3.8}]
    bias_r m5 [expr {$xt - 0.7}] [expr {$t + 2.5}] [expr {$xt + 2.5}] [expr {$t + 3.9}]
    bias_r via4 [expr {$xt + 1.3}] [expr {$t + 2.7}] [expr {$xt + 2.3}] [expr {$t + 3.7}]
    bias_r via3 [expr {$xt + 1.3}] [expr {$t + 2.7}] [expr {$xt + 2.3}] [expr {$t + 3.7}]
    bias_r m4 [expr {$xt + 1.2}] [expr {$t + 2.6}] [expr {$xt + 2.4}] [expr {$t + 3.8}]
    bias_r m3 [expr {$xt + 1.2}] [expr {$t + 2.6}] [expr {$xt + 2.4}] [expr {$t + 3.8}]
    return [list [expr {$xt + 1.8}] [expr {$t + 3.2}]]
}

# Bottom plate tab down from the plate at xb onto the Metal4 below (the vss bus)
proc bias_cap_bottom_down {s cx cy xb} {
    set pb [expr {$cy - $s / 2.0 - 0.6}]
    bias_r m5 [expr {$xb - 1.0}] [expr {$pb - 4.0}] [expr {$xb + 1.0}] [expr {$pb + 0.5}]
    bias_r via4 [expr {$xb - 0.7}] [expr {$pb - 3.9}] [expr {$xb + 0.7}] [expr {$pb - 2.6}]
}


# Metal2 area (M2.d): the generator leaves small Metal2 on short gates, narrow
# resistor heads and 0.5 um fingers. Grow them away from the device.
proc bias_fill_gates {cell x y} {
    set gy $::bias_ty($cell,G)
    bias_r m2 [expr {$x - 0.115}] [expr {$y + $gy - 0.145}] [expr {$x + 0.115}] [expr {$y + $gy + 0.55}]
    bias_r m2 [expr {$x - 0.115}] [expr {$y - $gy - 0.55}] [expr {$x + 0.115}] [expr {$y - $gy + 0.145}]
}
proc bias_fill_heads {cell x y} {
    foreach pin {R1 R2} {
        set hy [expr {$y + $::bias_ty($cell,$pin) - 0.04}]
        bias_c m2 $x $hy 0.6 0.37
    }
}

# Place a bias nmos with its gate bars grown; return its source and drain x and its top gate y
proc bias_mos {cell inst x y} {
    bias_put $cell $inst $x $y
    bias_fill_gates $cell $x $y
    return [list [expr {$x + $::bias_tx($cell,S)}] [expr {$x + $::bias_tx($cell,D)}] \
        [expr {$y + $::bias_ty($cell,G)}]]
}

# Place a resistor with its top head on a via and its bottom head on the ring; return the top head
proc bias_ring_resistor {cell inst x y} {
    bias_put $cell $inst $x $y
    bias_fill_heads $cell $x $y
    set r1 [expr {$y + $::bias_ty($cell,R1)}]
    bias_head_via $x $r1 0.3
    bias_head_to_ring $x [expr {$y + $::bias_ty($cell,R2)}] -1
    return $r1
}

# Bias block

proc bias_block {ox oy} {
    global bias_ox bias_oy bias_W bias_H
    set bias_ox $ox
    set bias_oy $oy
    set top [cellname list self]

    # Devices (the MOS generator takes the width of one finger). device draws
    # over a cell saved before (it loads it), so start from fresh files.
    foreach c {bias_pu bias_mp4 bias_msr bias_mn1c bias_mn1 bias_mcgr bias_mfr bias_mbr
               bias_mcsr bias_mar bias_rsr bias_rsf bias_rinr bias_rcas bias_rn
               bias_c60 bias_c40 bias_c30 bias_c20} {
        file delete -force $c.mag
    }
    set mos {guard 1 viasrc 100 viadrn 100}
    device sg13_hv_pmos bias_pu [dict merge $mos {w 5.5 l 3 nf 1}]
    device sg13_hv_pmos bias_mp4 [dict merge $mos {w 9 l 1 nf 1}]
    device sg13_hv_nmos bias_msr [dict merge $mos {w 7.1 l 0.45 nf 2 conn_gates 1 viasrc 90 viadrn 90}]
    device sg13_hv_nmos bias_mn1c [dict merge $mos {w 1.2 l 0.45 nf 1}]
    device sg13_hv_nmos bias_mn1 [dict merge $mos {w 9.375 l 0.45 nf 1}]
    device sg13_hv_nmos bias_mcgr [dict merge $mos {w 4.5 l 0.45 nf 1}]
    device sg13_hv_nmos bias_mfr [dict merge $mos {w 0.5 l 0.45 nf 1}]
    device sg13_hv_nmos bias_mbr [dict merge $mos {w 12.5 l 0.8 nf 1}]
    device sg13_hv_nmos bias_mcsr [dict merge $mos {w 9 l 0.45 nf 1}]
    device sg13_hv_nmos bias_mar [dict merge $mos {w 1.4 l 0.6 nf 1}]
    device rppd bias_rsr {w 4 l 63.6 bar 0}
    device rppd bias_rsf {w 0.5 l 40 bar 0}
    device rppd bias_rinr {w 0.5 l 27 bar 0}
    device rppd bias_rcas {w 0.5 l 110 bar 0}
    device rppd bias_rn {w 2 l 6 bar 0}
    device cap_cmim bias_c60 {w 60 l 60 wmax 60 lmax 60}
    device cap_cmim bias_c40 {w 40 l 40 wmax 40 lmax 40}
    device cap_cmim bias_c30 {w 30 l 30}
    device cap_cmim bias_c20 {w 20 l 20}

    # Terminal offsets (device um)
    foreach {cell pins} {bias_pu {D S G} bias_mp4 {D S G} bias_mn1c {D S G}
                         bias_mn1 {D S G} bias_mcgr {D S G} bias_mfr {D S G}
                         bias_mbr {D S G} bias_mar {D S G} bias_msr {D0 S1 G}
                         bias_mcsr {D S G} bias_rsr {R1 R2} bias_rsf {R1 R2}
                         bias_rinr {R1 R2} bias_rcas {R1 R2} bias_rn {R1 R2}} {
        foreach pin $pins {
            set p [terminal $cell $pin]
            set ::bias_tx($cell,$pin) [lindex $p 0]
            set ::bias_ty($cell,$pin) [lindex $p 1]
        }
    }
    load $top -silent
    box values 0 0 0 0

    bias_mirror
    bias_caps
    bias_iref_group
    bias_sink_group
    bias_cg_group
    bias_cs_group
    bias_cas_group
    bias_columns
    bias_vss
}

# PMOS mirror: MP0 (6), MP1 (5), MP2 (1) and MP3 (23) units of 5.5u/3u, and MP4

# Unit centres: row 0 at y 200, row 1 at y 186.1 shifted by half a pitch.
# Slots -1 and 18 of each row and slot 8 of row 1 are dummies (D = G = S = vdd).
# The pattern is point-symmetric about the array centre except for the odd units.
set bias_row0 {3 3 0 3 3 1 3 3 2 3 0 3 3 1 3 0 3 3}
set bias_row1 {3 3 0 3 1 3 3 0 d 1 3 3 1 3 3 0 3 3}

proc bias_mirror {} {
    global bias_row0 bias_row1
    set pitch 5.94
    set y0 200.0
    set y1 186.1
    set dx [expr {$::bias_tx(bias_pu,D)}]
    set sx [expr {$::bias_tx(bias_pu,S)}]
    set gy [expr {$::bias_ty(bias_pu,G)}]
    # Tracks between the rows (Metal2): net -> y
    array set track {0 194.8 1 193.6 2 192.4 3 191.2}
    # Track extents to the left: np to the np column at 49.6, the others to their port column
    bias_h m2 194.8 49.0 316.5 0.6
    bias_h m2 193.6 69.4 316.5 0.6
    bias_h m2 192.4 99.4 316.5 0.6
    bias_h m2 191.2 159.4 316.5 0.6
    # vdd bars (Metal3) above row 0 and below row 1, joined on the right
    bias_r m3 202.0 204.5 328.0 206.5
    bias_r m3 196.5 179.6 328.0 181.6
    bias_r m3 326.5 179.6 328.0 206.5
    # NWell between the rows, so the two rows are one well
    bias_r nwell 203.03 190.0 324.8 196.0

    foreach row {0 1} {
        if {$row == 0} {
            set yc $y0
            set pattern $bias_row0
            set shift 0.0
            set sgn 1.0
        } else {
            set yc $y1
            set pattern $bias_row1
            set shift 2.97
            set sgn -1.0
        }
        for {set c -1} {$c <= 18} {incr c} {
            set x [expr {206.0 + ($c + 1) * $pitch + $shift}]
            if {$c < 0 || $c > 17} {
                set kind d
            } else {
                set kind [lindex $pattern $c]
            }
            bias_put bias_pu xmpu_${row}_[expr {$c + 1}] $x $yc
            # Guard ring to the vdd bar outside the row
            set yr1 [expr {$yc + $sgn * 3.3}]
            set yr2 [expr {$yc + $sgn * 6.3}]
            bias_r m1 [expr {$x - 0.4}] [expr {min($yr1, $yr2)}] [expr {$x + 0.4}] [expr {max($yr1, $yr2)}]
            set yv [expr {$yc + $sgn * 5.5}]
            bias_c via1 $x $yv 0.6 1.2
            bias_c via2 $x $yv 0.6 1.2
            bias_c m2 $x $yv 0.8 1.4
            # Source to the vdd bar
            set ys1 [expr {$yc + $sgn * 1.6}]
            set ys2 [expr {$yc + $sgn * 2.6}]
            bias_strip_via [expr {$x + $sx}] [expr {min($ys1, $ys2)}] [expr {max($ys1, $ys2)}]
            bias_v m3 [expr {$x + $sx}] [expr {$yc + $sgn * 1.55}] [expr {$yc + $sgn * 5.0}] 0.3
            if {$kind eq "d"} {
                # Dummy: drain and gate (outer bar) on the source
                bias_strip_via [expr {$x + $dx}] [expr {min($ys1, $ys2)}] [expr {max($ys1, $ys2)}]
                bias_gate_via $x [expr {$yc + $sgn * $gy}]
                set ya [expr {$yc + $sgn * 1.55}]
                set yb [expr {$yc + $sgn * 3.12}]
                bias_r m3 [expr {$x - 1.84}] [expr {min($ya, $yb)}] [expr {$x + 1.84}] [expr {max($ya, $yb)}]
                continue
            }
            # Drain and gate (inner bar) down (row 0) or up (row 1) to the tracks
            set yd1 [expr {$yc - $sgn * 1.6}]
            set yd2 [expr {$yc - $sgn * 2.6}]
            bias_strip_via [expr {$x + $dx}] [expr {min($yd1, $yd2)}] [expr {max($yd1, $yd2)}]
            set yt $track($kind)
            bias_v m3 [expr {$x + $dx}] [expr {$yc - $sgn * 1.55}] [expr {$yt - $sgn * 0.15}] 0.3
            bias_c via2 [expr {$x + $dx}] $yt 0.2 0.2
            set yg [expr {$yc - $sgn * $gy}]
            bias_gate_via $x $yg
            bias_v m3 $x $yg [expr {194.8 - $sgn * 0.15}] 0.3
            bias_c via2 $x 194.8 0.2 0.2
        }
    }

    # MP4 (9u/1u): gate to np, drain to vb_cas, source and ring to vdd
    set x 196.0
    set y 179.0
    bias_put bias_mp4 xmp4 $x $y
    set g [expr {$y + $::bias_ty(bias_mp4,G)}]
    bias_gate_via $x $g
    bias_v m3 $x $g 194.95 0.3
    bias_c via2 $x 194.8 0.2 0.2
    set xd [expr {$x + $::bias_tx(bias_mp4,D)}]
    bias_strip_via $xd 175.0 176.0
    bias_h m3 175.5 189.6 [expr {$xd + 0.1}] 0.4
    bias_v3 190.0 175.5
    set xs [expr {$x + $::bias_tx(bias_mp4,S)}]
    bias_strip_via $xs 179.4 180.6
    bias_r m3 [expr {$xs - 0.1}] 179.6 198.0 181.6
    bias_r m1 [expr {$x + 1.18}] 179.6 [expr {$x + 2.8}] 181.6
    bias_c via1 [expr {$x + 2.2}] 180.6 0.6 1.2
    bias_c via2 [expr {$x + 2.2}] 180.6 0.6 1.2
    bias_c m2 [expr {$x + 2.2}] 180.6 0.8 1.4

    # Stubs for vdd and the np column from the tracks
    bias_r m3 238.0 204.5 242.0 [expr {$::bias_H + 2.0}]
    bias_v23 49.6 194.8
    bias_v23 203.0 194.8
    bias_v23 70.0 193.6
    bias_v23 100.0 192.4
    bias_v23 160.0 191.2
}

# Bias capacitors

proc bias_caps {} {
    # Bottom row: plates from y 6, bottom plates onto the Metal4 vss bus (y 1.5..4)
    foreach {net instance size x y top_x} {
        vb_sink xcsf 40 22.6 26.6 38.2
        vg_cg xccg 60 77.1 36.6 68.2
        vg_f xcfb 20 121.6 16.6 113.3
        vg_cs xccs 20 146.1 16.6 137.8
        vb_casn xccasn 30 175.6 21.6 162.3
        vb_cas xccas 30 210.1 21.6 196.8
    } {
        set ::bias_pad($net) [bias_cap bias_c$size $instance $size $x $y $top_x]
        bias_cap_bottom_down $size $x $y $x
    }
    # CP (np to vdd) under the mirror: top plate to the np column, bottom plate to vdd
    set ::bias_pad(np) [bias_cap bias_c20 xcp 20 245.0 130.0 238.0]
    set pr [expr {245.0 + 10.6}]
    bias_r m5 [expr {$pr - 0.5}] 129.0 [expr {$pr + 4.0}] 131.0
    bias_r via4 [expr {$pr + 2.6}] 129.3 [expr {$pr + 3.9}] 130.7
    bias_r via3 [expr {$pr + 2.6}] 129.3 [expr {$pr + 3.9}] 130.7
    bias_r m4 [expr {$pr + 2.5}] 129.2 [expr {$pr + 4.0}] 130.8
    bias_r m3 [expr {$pr + 2.5}] 129.2 [expr {$pr + 4.0}] 181.6
}

# iref group: MX and MSR stacked into RSR, RSF from iref2 to vb_sink

proc bias_iref_group {} {
    # RSR (nsr to vss), 4u x 63.6u
    set x 5.0
    set y 108.25
    bias_put bias_rsr xrsr $x $y
    set r1 [expr {$y + $::bias_ty(bias_rsr,R1)}]
    set r2 [expr {$y + $::bias_ty(bias_rsr,R2)}]
    bias_head_via $x $r1 0.9
    bias_head_to_ring $x $r2 -1

    # MSR above it: drains and gate to iref2, source to RSR
    set ym 150.0
    bias_put bias_msr xmsr $x $ym
    set d0 [expr {$x + $::bias_tx(bias_msr,D0)}]
    set d2 [expr {$x - $::bias_tx(bias_msr,D0)}]
    set g [expr {$ym + $::bias_ty(bias_msr,G)}]
    bias_strip_via $d0 [expr {$ym + 2.0}] [expr {$ym + 3.0}]
    bias_strip_via $d2 [expr {$ym + 2.0}] [expr {$ym + 3.0}]
    bias_c via2 $x $g 0.2 0.2
    bias_r m3 [expr {$d0 - 0.1}] [expr {$ym + 1.95}] [expr {$d2 + 0.1}] [expr {$g + 0.15}]
    bias_h m3 [expr {$ym + 3.0}] $d2 7.65 0.6
    bias_strip_via $x [expr {$ym - 3.0}] [expr {$ym - 2.0}]
    bias_v m3 $x [expr {$ym - 2.0}] [expr {$r1 - 0.04}] 0.2

    # MX beside MSR (same cell): drains and gate to iref, source to iref2
    set xx 10.0
    bias_put bias_msr xmx $xx $ym
    set d0 [expr {$xx + $::bias_tx(bias_msr,D0)}]
    set d2 [expr {$xx - $::bias_tx(bias_msr,D0)}]
    bias_strip_via $d0 [expr {$ym + 2.0}] [expr {$ym + 3.0}]
    bias_strip_via $d2 [expr {$ym + 2.0}] [expr {$ym + 3.0}]
    bias_c via2 $xx $g 0.2 0.2
    bias_r m3 [expr {$d0 - 0.1}] [expr {$ym + 1.95}] [expr {$d2 + 0.1}] [expr {$g + 0.15}]
    bias_v3 $xx [expr {$ym + 3.0}]
    bias_strip_via $xx [expr {$ym - 3.0}] [expr {$ym - 2.0}]

    # Rings: MSR onto RSR, MX onto MSR
    bias_r m1 4.6 [expr {$y + 32.7}] 5.4 [expr {$ym - 4.14}]
    bias_r m1 6.3 [expr {$ym - 0.5}] 8.7 [expr {$ym + 0.5}]

    # RSF (iref2 to vb_sink), 0.5u x 40u
    set xf 16.0
    set yf 125.0
    bias_put bias_rsf xrsf $xf $yf
    bias_fill_heads bias_rsf $xf $yf
    set r1 [expr {$yf + $::bias_ty(bias_rsf,R1)}]
    set r2 [expr {$yf + $::bias_ty(bias_rsf,R2)}]
    bias_head_via $xf $r1 0.3
    bias_head_via $xf $r2 0.3
    bias_h m3 [expr {$r2 - 0.04}] [expr {$xf - 0.15}] 40.0 0.4
    bias_v3 40.0 [expr {$r2 - 0.04}]

    # Join MSR drains, MX source and RSF R1 on iref2
    bias_v m3 7.5 [expr {$r1 - 0.04}] [expr {$ym + 3.3}] 0.3
    bias_h m3 [expr {$r1 - 0.04}] 7.35 [expr {$xf + 0.15}] 0.4
    bias_v m3 $xx [expr {$ym - 2.0}] [expr {$r1 - 0.04}] 0.2

    # Rings to the Metal1 vss bus
    bias_r m1 4.0 72.5 6.0 75.5
    bias_r m1 15.5 72.5 16.5 [expr {$yf - 20.9}]
}

# Sink copy: MN1C over MN1 over the RN1 string

proc bias_sink_group {} {
    set yr 80.0
    set pitch 4.04
    set r1 [expr {$yr + $::bias_ty(bias_rn,R1)}]
    set r2 [expr {$yr + $::bias_ty(bias_rn,R2)}]
    # Ten units in one row: 0 and 9 are dummies tied to vss, 1..8 are RN1[1..8]
    for {set i 0} {$i <= 9} {incr i} {
        set x [expr {47.02 + $i * $pitch}]
        bias_put bias_rn xrn_$i $x $yr
        bias_r m1 [expr {$x - 0.5}] 72.5 [expr {$x + 0.5}] [expr {$yr - 3.95}]
        if {$i == 0 || $i == 9} {
            bias_head_to_ring $x $r1 1
            bias_head_to_ring $x $r2 -1
            continue
        }
        bias_head_via $x $r1 0.9
        if {$i == 8} {
            bias_head_to_ring $x $r2 -1
            continue
        }
        # R2 of unit i to R1 of unit i+1 through the gap
        bias_head_via $x $r2 0.9
        set xg [expr {$x + $pitch / 2.0}]
        bias_h m3 [expr {$r2 - 0.04}] [expr {$x - 0.45}] [expr {$xg + 0.15}] 0.4
        bias_v m3 $xg [expr {$r2 - 0.24}] [expr {$r1 + 0.16}] 0.3
        bias_h m3 [expr {$r1 - 0.04}] [expr {$xg - 0.15}] [expr {$x + $pitch}] 0.4
    }
    # MN1: source on RN1[1], gate (bottom bar) to vb_sink, drain up to MN1C
    set xu1 [expr {47.02 + $pitch}]
    set xm [expr {$xu1 - $::bias_tx(bias_mn1,S)}]
    set ym 91.6
    lassign [bias_mos bias_mn1 xmn1 $xm $ym] xs xd
    bias_strip_via $xs [expr {$ym - 4.5}] [expr {$ym - 3.5}]
    bias_v m3 $xs [expr {$ym - 3.5}] [expr {$r1 - 0.04}] 0.2
    set gb [expr {$ym - $::bias_ty(bias_mn1,G)}]
    bias_gate_via $xm $gb
    bias_h m3 $gb 39.6 [expr {$xm + 0.1}] 0.3
    bias_v3 40.0 $gb
    bias_strip_via $xd [expr {$ym + 3.0}] [expr {$ym + 4.0}]

    # MN1C: source on MN1's drain, gate (bottom bar) to iref, drain up to np
    set xc [expr {$xd - $::bias_tx(bias_mn1c,S)}]
    set yc 100.0
    bias_mos bias_mn1c xmn1c $xc $yc
    bias_strip_via $xd [expr {$yc - 0.5}] $yc
    bias_v m3 $xd [expr {$ym + 3.0}] [expr {$yc - 0.5}] 0.2
    set gb [expr {$yc - $::bias_ty(bias_mn1c,G)}]
    bias_gate_via $xc $gb
    bias_h m3 $gb 9.6 [expr {$xc + 0.1}] 0.3
    bias_v3 10.0 $gb
    set ::bias_iref_y $gb
    set xdd [expr {$xc + $::bias_tx(bias_mn1c,D)}]
    bias_strip_via $xdd $yc [expr {$yc + 0.5}]
    bias_v m3 $xdd [expr {$yc + 0.5}] 109.0 0.2
    bias_r m3 [expr {$xdd - 0.1}] 108.7 50.0 109.5
    bias_v3 49.6 109.1

    # Rings: MN1 onto RN1[1], MN1C onto MN1
    bias_r m1 [expr {$xu1 - 0.6}] [expr {$yr + 3.95}] [expr {$xu1 + 0.4}] [expr {$ym - 5.3}]
    bias_r m1 [expr {$xm - 0.6}] [expr {$ym + 5.28}] [expr {$xm + 0.2}] [expr {$yc - 1.19}]
}

# CG replica: MCGR (vg_cg) and MFR (vg_f) into RINR

proc bias_cg_group {} {
    set xr 92.0
    set yr 93.0
    set r1 [bias_ring_resistor bias_rinr xrinr $xr $yr]
    bias_r m1 91.5 72.5 92.5 [expr {$yr - 14.5}]
    set yi [expr {$r1 - 0.04}]
    # MCGR
    set x 88.0
    set y 113.0
    lassign [bias_mos bias_mcgr xmcgr $x $y] xs xd g
    bias_strip_via $xs [expr {$y - 2.1}] [expr {$y - 1.4}]
    bias_v m3 $xs [expr {$y - 1.4}] [expr {$yi - 0.2}] 0.2
    bias_strip_via $xd [expr {$y + 1.0}] [expr {$y + 2.0}]
    bias_c via2 $x $g 0.2 0.2
    bias_r m3 [expr {$xd - 0.1}] [expr {$y + 0.95}] [expr {$x + 0.1}] [expr {$g + 0.15}]
    bias_h m3 [expr {$g - 0.1}] 69.6 [expr {$x + 0.1}] 0.4
    bias_v3 70.0 [expr {$g - 0.1}]
    # MFR
    set x 95.0
    set y 112.0
    lassign [bias_mos bias_mfr xmfr $x $y] xs xd g
    bias_r m2 [expr {$x - 0.75}] [expr {$y - 0.22}] [expr {$x - 0.315}] [expr {$y + 0.22}]
    bias_r m2 [expr {$x + 0.315}] [expr {$y - 0.22}] [expr {$x + 0.75}] [expr {$y + 0.22}]
    bias_strip_via $xs [expr {$y - 0.1}] [expr {$y + 0.1}]
    bias_v m3 $xs [expr {$y + 0.1}] [expr {$yi - 0.2}] 0.2
    bias_strip_via $xd [expr {$y - 0.1}] [expr {$y + 0.1}]
    bias_c via2 $x $g 0.2 0.2
    bias_r m3 [expr {$xd - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$g + 0.15}]
    bias_r m3 [expr {$xd - 0.1}] [expr {$g}] [expr {$xd + 0.3}] 114.5
    bias_h m3 114.3 [expr {$xd - 0.1}] 100.4 0.4
    bias_v3 100.0 114.3
    # inr: both sources and RINR R1
    bias_h m3 $yi 88.0 95.7 0.4
    # Rings onto the RINR ring
    bias_r m1 88.0 [expr {$yr + 14.45}] 92.0 [expr {113.0 - 2.8}]
    bias_r m1 91.5 [expr {$yr + 14.45}] 94.5 [expr {112.0 - 0.8}]
}

# CS replica: MBR (vb_casn) over MCSR[1..4] (vg_cs)

proc bias_cs_group {} {
    set x 140.0
    set y 85.0
    set pitch 3.4
    set dx $::bias_tx(bias_mcsr,D)
    set sx $::bias_tx(bias_mcsr,S)
    set g [expr {$y + $::bias_ty(bias_mcsr,G)}]

    # Place MCSR[1..4] side by side
    # Keep four instances of the one-finger cell, not one four-finger device,
    # so that the extracted netlist keeps one mismatch draw per device.
    for {set i 1} {$i <= 4} {incr i} {
        set xi [expr {$x + ($i - 2.5) * $pitch}]
        bias_mos bias_mcsr xmcsr_$i $xi $y
        bias_r m1 [expr {$xi - 0.5}] 72.5 [expr {$xi + 0.5}] [expr {$y - 5.09}]

        # Tie drain and gate (top bar) to vg_cs
        bias_strip_via [expr {$xi + $dx}] [expr {$y + 2.9}] [expr {$y + 3.9}]
        bias_c via2 $xi $g 0.2 0.2
        bias_r m3 [expr {$xi + $dx - 0.1}] [expr {$y + 2.85}] [expr {$xi + 0.1}] [expr {$g + 0.15}]

        # Take the source down to the vss strap
        bias_strip_via [expr {$xi + $sx}] [expr {$y - 3.9}] [expr {$y - 2.9}]
    }
    set x1 [expr {$x - 1.5 * $pitch}]
    set x4 [expr {$x + 1.5 * $pitch}]

    # Strap the drains to the vg_cs column
    bias_h m3 [expr {$y + 4.2}] 129.6 [expr {$x4 + $dx + 0.1}] 0.6
    bias_v3 130.0 [expr {$y + 4.2}]

    # Strap the sources onto the MCSR[1] ring through a Metal1 stack
    set xv [expr {$x1 - 2.4}]
    bias_r m3 [expr {$xv - 0.4}] [expr {$y - 3.95}] [expr {$x4 + $sx + 0.1}] [expr {$y - 3.35}]
    bias_v12 $xv [expr {$y - 3.65}] 0.6 0.4
    bias_r m1 $xv [expr {$y - 3.95}] [expr {$x1 - 0.925}] [expr {$y - 3.35}]

    # MBR above: drain and gate to vb_casn, source to vg_cs
    set yb 100.0
    bias_put bias_mbr xmbr $x $yb
    set xs [expr {$x + $::bias_tx(bias_mbr,S)}]
    set xd [expr {$x + $::bias_tx(bias_mbr,D)}]
    set gb [expr {$yb + $::bias_ty(bias_mbr,G)}]
    bias_strip_via $xs [expr {$yb - 5.8}] [expr {$yb - 4.8}]
    bias_v m3 $xs [expr {$yb - 4.8}] [expr {$y + 4.5}] 0.2
    bias_strip_via $xd [expr {$yb + 4.8}] [expr {$yb + 5.8}]
    bias_c via2 $x $gb 0.2 0.2
    bias_r m3 [expr {$xd - 0.1}] [expr {$yb + 4.75}] [expr {$x + 0.1}] [expr {$gb + 0.15}]
    bias_h m3 [expr {$gb - 0.1}] [expr {$xd - 0.1}] 160.4 0.4
    bias_v3 160.0 [expr {$gb - 0.1}]

    # Tie the MBR ring onto the MCSR[2] ring
    set x2 [expr {$x - 0.5 * $pitch}]
    bias_r m1 [expr {$x2 + 0.2}] [expr {$y + 5.09}] [expr {$x2 + 1.2}] [expr {$yb - 6.84}]
}

# MA bias: MAR into RCAS

proc bias_cas_group {} {
    set xr 212.0
    set yr 110.45
    set r1 [bias_ring_resistor bias_rcas xrcas $xr $yr]
    set x 212.0
    set y 170.5
    lassign [bias_mos bias_mar xmar $x $y] xs xd g
    bias_strip_via $xs [expr {$y - 0.5}] [expr {$y + 0.2}]
    bias_v m3 $xs [expr {$y - 0.5}] [expr {$r1 - 0.04}] 0.2
    bias_h m3 [expr {$r1 - 0.04}] $xr [expr {$xs + 0.1}] 0.4
    bias_strip_via $xd [expr {$y - 0.3}] [expr {$y + 0.4}]
    bias_c via2 $x $g 0.2 0.2
    bias_r m3 [expr {$xd - 0.1}] [expr {$y - 0.35}] [expr {$x + 0.1}] [expr {$g + 0.15}]
    bias_h m3 [expr {$g - 0.05}] 189.6 [expr {$x + 0.1}] 0.4
    bias_v3 190.0 [expr {$g - 0.05}]
    # MAR ring onto the RCAS ring
    bias_r m1 211.5 [expr {$yr + 55.9}] 212.5 [expr {$y - 1.25}]
}

# Port columns on Metal4 and stubs on Metal3

proc bias_columns {} {
    set ytop 213.0
    set ystub [expr {$::bias_H + 2.0}]
    # net x bottom
    foreach {net x} {iref 10 vb_sink 40 vg_cg 70 vg_f 100 vg_cs 130 vb_casn 160 vb_cas 190} {
        bias_r m3 [expr {$x - 0.5}] 212.0 [expr {$x + 0.5}] $ystub
        bias_c via3 $x 212.6 0.4 0.4
        bias_r m4 [expr {$x - 0.5}] 212.0 [expr {$x + 0.5}] $ytop
    }
    # Run iref down past MX to the MN1C gate strap
    bias_v m4 10.0 [expr {$::bias_iref_y - 0.4}] $ytop 1.0
    bias_v m4 40.0 [lindex $::bias_pad(vb_sink) 1] $ytop 1.0
    bias_v m4 70.0 [lindex $::bias_pad(vg_cg) 1] $ytop 1.0
    # vg_f jogs over CCG to CFB
    set p $::bias_pad(vg_f)
    bias_v m4 100.0 72.0 $ytop 1.0
    bias_r m4 99.5 72.0 [expr {[lindex $p 0] + 0.5}] 73.0
    bias_v m4 [lindex $p 0] [lindex $p 1] 73.0 1.0
    foreach {net x} {vg_cs 130 vb_casn 160 vb_cas 190} {
        set p $::bias_pad($net)
        set py [lindex $p 1]
        bias_v m4 $x [expr {$py - 0.6}] $ytop 1.0
        bias_r m4 [expr {$x - 0.5}] [expr {$py - 0.6}] [expr {[lindex $p 0] + 0.6}] [expr {$py + 0.6}]
    }
    # np: from the tracks down to MN1C (x 49.6) and to CP (x 203)
    bias_v m4 49.6 109.1 194.8 1.0
    set p $::bias_pad(np)
    bias_v m4 203.0 [expr {[lindex $p 1] - 0.6}] 194.8 1.0
    bias_r m4 202.5 [expr {[lindex $p 1] - 0.6}] [expr {[lindex $p 0] + 0.6}] [expr {[lindex $p 1] + 0.6}]
}

# vss: Metal1 bus at y 72, Metal4 bus at the bottom, trunk and stub at x 290

proc bias_vss {} {
    set ystub [expr {$::bias_H + 2.0}]
    # Metal1 bus, split around the RCAS ring (vss itself)
    bias_r m1 0.5 71.5 211.2 73.0
    bias_r m1 212.8 71.5 291.5 73.0
    # Metal4 bus under the capacitors and the trunk up to the stub
    bias_r m4 0.5 1.5 292.0 4.0
    bias_r m4 288.0 1.5 292.0 209.5
    bias_r m3 288.0 207.5 292.0 $ystub
    bias_r via3 288.3 207.8 291.7 209.2
    # Metal1 bus onto the trunk
    bias_r m1 288.3 71.3 291.7 73.2
    bias_r m2 288.3 71.3 291.7 73.2
    bias_r m3 288.3 71.3 291.7 73.2
    bias_r via1 288.5 71.5 291.5 73.0
    bias_r via2 288.5 71.5 291.5 73.0
    bias_r via3 288.5 71.5 291.5 73.0
}

# Common geometry
set axis [expr {$bias_x + 175}]
set stub_top [expr {$bias_y + $bias_H + 2.0}]
set channel_top [expr {$stub_top + 19}]
set cin_half [expr {[dict get $cin_size w] / 2.0 + 0.6}]
set cin_y [expr {$channel_top + 2 + $cin_half}]
set band_y [expr {$channel_top + 4 + 2 * $cin_half + 4}]
set cascode_pitch 8
set cascode_half 0
foreach cell {elbal_ma elbal_mb elbal_mbld} {
    set cascode_half [expr {max($cascode_half, [lindex [half $cell] 1])}]
}
set cascode_y [expr {$band_y + 54 + $cascode_half}]
set load_y [expr {$cascode_y + $cascode_half + 14.7}]
set rail_y [expr {$load_y + 7}]
set ring_top [expr {$load_y + 16}]

proc ax {dx} {
    return [expr {$::axis + $dx}]
}

# Channel over the bias block: stubs on Metal3, tracks on Metal4, risers on Metal3 up to the core
proc channel {} {
    global axis stub_top channel_top bias_x bias_W
    set ring_left [expr {$bias_x - 8}]
    set ring_right [expr {$bias_x + $bias_W + 8}]

    # Pass the gate bias nets straight up
    foreach offset {40 70 160 190} {
        set x [expr {$bias_x + $offset}]
        rect m3 [expr {$x - 0.5}] [expr {$stub_top - 0.5}] [expr {$x + 0.5}] $channel_top
        rect via3 [expr {$x - 0.5}] [expr {$channel_top - 1.2}] [expr {$x + 0.5}] $channel_top
    }

    # Run vss across to both ring sides and up both flanks
    set x [expr {$bias_x + 290}]
    rect m3 [expr {$x - 2}] [expr {$stub_top - 0.5}] [expr {$x + 2}] [expr {$stub_top + 6}]
    via_bars via3 [expr {$x - 2}] [expr {$stub_top + 2}] [expr {$x + 2}] [expr {$stub_top + 6}]
    rect m4 [expr {$ring_left - 0.6}] [expr {$stub_top + 2}] [expr {$ring_right + 0.6}] [expr {$stub_top + 6}]
    foreach ring_x [list $ring_left $ring_right] {
        rect m1 [expr {$ring_x - 0.6}] [expr {$stub_top + 2}] [expr {$ring_x + 0.6}] [expr {$stub_top + 6}]
        vias {via1 via2 via3} [expr {$ring_x - 0.5}] [expr {$stub_top + 2.1}] [expr {$ring_x + 0.5}] [expr {$stub_top + 5.9}]
    }
    foreach x [list [ax -98] [ax 95]] {
        rect m3 [expr {$x - 2}] [expr {$stub_top + 2}] [expr {$x + 2}] $channel_top
        via_bars via3 [expr {$x - 2}] [expr {$stub_top + 2}] [expr {$x + 2}] [expr {$stub_top + 6}]
        via_bars via3 [expr {$x - 2}] [expr {$channel_top - 1.2}] [expr {$x + 2}] $channel_top
    }

    # Take vdd to the right flank
    set x [expr {$bias_x + 240}]
    rect m3 [expr {$x - 2}] [expr {$stub_top - 0.5}] [expr {$x + 2}] [expr {$stub_top + 11}]
    via_bars via3 [expr {$x - 2}] [expr {$stub_top + 8}] [expr {$x + 2}] [expr {$stub_top + 11}]
    rect m4 [expr {$x - 2}] [expr {$stub_top + 8}] [ax 132] [expr {$stub_top + 11}]
    rect m3 [ax 128] [expr {$stub_top + 8}] [ax 132] $channel_top
    via_bars via3 [ax 128] [expr {$stub_top + 8}] [ax 132] [expr {$stub_top + 11}]
    via_bars via3 [ax 128] [expr {$channel_top - 1.2}] [ax 132] $channel_top

    # Spread vg_f to both feedback resistors and vg_cs to the centre
    foreach {offset track destinations} [list 100 12.8 [list [ax -120] [ax 120]] 130 15.5 [list [ax 0]]] {
        set x [expr {$bias_x + $offset}]
        set y1 [expr {$stub_top + $track}]
        set y2 [expr {$y1 + 1.0}]
        rect m3 [expr {$x - 0.5}] [expr {$stub_top - 0.5}] [expr {$x + 0.5}] $y2
        rect via3 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
        set xs [lsort -real [concat $x $destinations]]
        rect m4 [expr {[lindex $xs 0] - 0.5}] $y1 [expr {[lindex $xs end] + 0.5}] $y2
        foreach destination $destinations {
            rect m3 [expr {$destination - 0.5}] $y1 [expr {$destination + 0.5}] $channel_top
            rect via3 [expr {$destination - 0.5}] $y1 [expr {$destination + 0.5}] $y2
            rect via3 [expr {$destination - 0.5}] [expr {$channel_top - 1.2}] [expr {$destination + 0.5}] $channel_top
        }
    }

    # Bring iref to its port
    set x [expr {$bias_x + 10}]
    rect m3 [expr {$x - 0.5}] [expr {$stub_top - 0.5}] [expr {$x + 0.5}] [expr {$stub_top + 3}]
}

# Input capacitors: two plates about the axis, with RCS and the cascode bias risers in the gap
proc cin_pair {} {
    global cin_y cin_half channel_top band_y
    place elbal_cin xcin1 [ax -55] $cin_y
    place elbal_cin xcin2 [ax 55] $cin_y
    set plate [expr {$cin_half - 0.8}]
    set gap [expr {55 - $cin_half}]

    # Join the top plates (in) and the bottom plates (gcs) across the gap
    rect m6 [ax [expr {-55 + $plate - 1}]] [expr {$cin_y - 2}] [ax [expr {55 - $plate + 1}]] [expr {$cin_y + 2}]
    rect m5 [ax [expr {-$gap - 0.5}]] [expr {$cin_y + 10}] [ax [expr {$gap + 0.5}]] [expr {$cin_y + 14}]

    # Place RCS between vg_cs and the gcs bridge
    set rcs_y [expr {$cin_y - 8}]
    place elbal_rcs xrcs [ax 0] $rcs_y
    set bottom [res_tap elbal_rcs [ax 0] $rcs_y R2]
    rect m3 [ax -0.45] [expr {$bottom - 1.4}] [ax 0.45] [expr {$bottom + 0.2}]
    rect via3 [ax -0.35] [expr {$bottom - 1.3}] [ax 0.35] [expr {$bottom - 0.6}]
    rect m4 [ax -0.5] [expr {$channel_top - 1.2}] [ax 0.5] [expr {$bottom - 0.5}]
    set top [res_tap elbal_rcs [ax 0] $rcs_y R1]
    rect m3 [ax -0.45] [expr {$top - 0.2}] [ax 0.45] [expr {$top + 1.4}]
    rect via3 [ax -0.35] [expr {$top + 0.6}] [ax 0.35] [expr {$top + 1.3}]
    rect m4 [ax -0.5] [expr {$top + 0.5}] [ax 0.5] [expr {$cin_y + 13}]
    rect via4 [ax -0.5] [expr {$cin_y + 11.5}] [ax 0.5] [expr {$cin_y + 12.5}]

    # Tab the CIN2 bottom plate up to the gcs spine
    set plate_top [expr {$cin_y + $cin_half}]
    rect m5 [ax 84.2] [expr {$plate_top - 0.5}] [ax 85.8] [expr {$plate_top + 3.6}]
    rect via4 [ax 84.5] [expr {$plate_top + 2.3}] [ax 85.5] [expr {$plate_top + 3.3}]
    rect m4 [ax 84.5] [expr {$plate_top + 2.1}] [ax 85.5] [expr {$band_y + 40}]

    # Lead the top plates (in) up both sides
    foreach side {-1 1} {
        set x [ax [expr {$side * 75}]]
        rect m6 [expr {$x - 1}] [expr {$plate_top - 4}] [expr {$x + 1}] [expr {$::cascode_y + 2.3}]
    }
}

# CG and sink group: MCG over MSINK over RSINK, CPHASE on the left
proc cg_group {} {
    global band_y
    set rsink_y [expr {$band_y + 5}]
    set msink_y [expr {$band_y + 19}]
    set mcg_y [expr {$band_y + 35}]
    set columns {-35 -45 -55 -65}

    # Place the devices
    set index 1
    foreach dx $columns {
        place elbal_rsink xrsink$index [ax $dx] $rsink_y
        place elbal_msink xmsink$index [ax $dx] $msink_y
        if {$index <= 3} {
            place elbal_mcg xmcg$index [ax $dx] $mcg_y
        }
        incr index
    }

    # Wire MCG: drains to dcg, sources to in, gates to vg_cg
    set reach [expr {0.45 * [dict get $::mcg_size w] - 0.3}]
    foreach dx {-35 -45 -55} {
        strap_device elbal_mcg [ax $dx] $mcg_y drain source $reach
    }
    gate_trunk [expr {$mcg_y + [gate_y elbal_mcg]}] -105.5
    rect m3 [ax -82.8] [expr {$mcg_y + 0.4}] [ax -24.25] [expr {$mcg_y + $reach + 0.1}]
    rect via3 [ax -25.5] [expr {$mcg_y + 0.5}] [ax -24.5] [expr {$mcg_y + $reach}]
    rect via3 [ax -82.5] [expr {$mcg_y + 1.0}] [ax -81.5] [expr {$mcg_y + 2.0}]
    rect m4 [ax -25.75] [expr {$mcg_y + 0.5}] [ax -24.25] [expr {$::cascode_y - $::cascode_half - 2.0}]
    rect m3 [ax -75.7] [expr {$mcg_y - $reach - 0.1}] [ax -32] [expr {$mcg_y - 0.4}]
    stack [ax -75] [expr {$mcg_y - $reach / 2.0 - 0.45}] 3 6

    # Wire MSINK: in, nsink and vb_sink
    # The four inner strips carry in and the five outer ones nsink, which keeps the junction on in small.
    set reach [expr {0.45 * [dict get $::msink_size w] - 0.3}]
    foreach dx $columns {
        strap_device elbal_msink [ax $dx] $msink_y source drain $reach
    }
    gate_trunk [expr {$msink_y + [gate_y elbal_msink]}] -135.5
    rect m3 [ax -75.7] [expr {$msink_y + 0.4}] [ax -32] [expr {$msink_y + $reach + 0.1}]
    rect m3 [ax -68] [expr {$msink_y - $reach - 0.1}] [ax -32] [expr {$msink_y - 0.4}]
    stack [ax -75] [expr {$msink_y + $reach / 2.0 + 0.45}] 3 6

    # Wire RSINK: tops to nsink, bottoms to vss
    foreach dx $columns {
        set top [res_tap elbal_rsink [ax $dx] $rsink_y R1]
        set bottom [res_tap elbal_rsink [ax $dx] $rsink_y R2]
        rect via3 [ax [expr {$dx - 0.4}]] [expr {$top - 0.3}] [ax [expr {$dx + 0.4}]] [expr {$top + 0.5}]
        rect via3 [ax [expr {$dx - 0.4}]] [expr {$msink_y - 3.0}] [ax [expr {$dx + 0.4}]] [expr {$msink_y - 2.0}]
        rect m4 [ax [expr {$dx - 0.5}]] [expr {$top - 0.4}] [ax [expr {$dx + 0.5}]] [expr {$msink_y - 1.9}]
    }
    rect m3 [ax -66] [expr {$top - 0.4}] [ax -34] [expr {$top + 0.6}]
    rect m3 [ax -100] [expr {$bottom - 0.3}] [ax -34] [expr {$bottom + 0.22}]
    rect via3 [ax -100] [expr {$bottom - 0.3}] [ax -96] [expr {$bottom + 0.22}]

    # Place CPHASE between dcg and vss
    set cap_y [expr {$band_y + 47}]
    place elbal_cphase xcphase [ax -90] $cap_y
    rect m6 [ax -86] [expr {$cap_y - 1}] [ax -80.5] [expr {$cap_y + 1}]
    stack [ax -82] $cap_y 4 6
    rect m4 [ax -82.7] [expr {$mcg_y + 1.0}] [ax -81.3] $cap_y
    rect m5 [ax -100.5] [expr {$cap_y - 1}] [ax -95] [expr {$cap_y + 1}]
    rect via4 [ax -99.7] [expr {$cap_y - 0.5}] [ax -98.7] [expr {$cap_y + 0.5}]
    rect m4 [ax -100] [expr {$::channel_top - 1.2}] [ax -96] [expr {$cap_y + 1}]

    # Tie the guard rings to the vss spine
    foreach {cell y count} [list elbal_rsink $rsink_y 4 elbal_msink $msink_y 4 elbal_mcg $mcg_y 3] {
        for {set k 0} {$k < $count - 1} {incr k} {
            set x [ax [lindex $columns $k]]
            ring_link $cell [expr {$x - 10}] $cell $x $y
        }
        ring_tie $cell [ax [lindex $columns [expr {$count - 1}]]] $y [ax -98]
    }
}

# CS group: MCS in two rows of four, gates on gcs
proc cs_group {} {
    global band_y
    set rows [list [expr {$band_y + 35}] [expr {$band_y + 19}]]
    set columns {35 45 55 65}
    set reach [expr {0.45 * [dict get $::mcs_size w] - 0.3}]
    set index 1
    foreach y $rows {
        # Put x on the inner strips and vss on the outer ones, beside the guard ring
        foreach dx $columns {
            place elbal_mcs xmcs$index [ax $dx] $y
            strap_device elbal_mcs [ax $dx] $y source drain $reach
            incr index
        }

        # Join x to its spine, vss to the flank and the gates to gcs
        rect m3 [ax 24.25] [expr {$y + 0.4}] [ax 68] [expr {$y + $reach + 0.1}]
        rect via3 [ax 24.5] [expr {$y + 0.5}] [ax 25.5] [expr {$y + $reach}]
        rect m3 [ax 32] [expr {$y - $reach - 0.1}] [ax 97] [expr {$y - 0.4}]
        via_bars via3 [ax 93] [expr {$y - $reach}] [ax 97] [expr {$y - 0.5}]
        set gate [expr {$y + [gate_y elbal_mcs]}]
        rect m3 [ax 31] [expr {$gate - 0.2}] [ax 85.7] [expr {$gate + 0.2}]
        rect via3 [ax 84.5] [expr {$gate - 0.2}] [ax 85.5] [expr {$gate + 0.2}]

        # Tie the guard rings
        for {set k 0} {$k < 3} {incr k} {
            set x [ax [lindex $columns $k]]
            ring_link elbal_mcs $x elbal_mcs [expr {$x + 10}] $y
        }
        ring_tie elbal_mcs [ax 65] $y [ax 95]
    }
    rect m4 [ax 24.25] [expr {[lindex $rows 1] + 0.5}] [ax 25.75] [expr {$::cascode_y - $::cascode_half - 5.0}]
    rect m4 [ax 93] [expr {$::channel_top - 1.2}] [ax 97] [expr {[lindex $rows 0] + 0.5}]
}

# Cascodes and loads: MA, MBLD and MB interdigitated in one row under the load row
proc cascode_group {} {
    global cascode_y cascode_half cascode_pitch load_y rail_y ring_top
    set p $cascode_pitch
    set row [list elbal_ma xma1 -2.5 elbal_mbld xmbld1 -1.5 elbal_ma xma2 -0.5 \
                 elbal_mb xmb2 0.5 elbal_mbld xmbld2 1.5 elbal_mb xmb1 2.5]
    set gate 0
    foreach cell {elbal_ma elbal_mb elbal_mbld} {
        set gate [expr {max($gate, [gate_y $cell])}]
    }
    set gate_top [expr {$cascode_y + $gate}]
    set gate_bottom [expr {$cascode_y - $gate}]
    set dcg_bus [expr {$cascode_y - $cascode_half - 2.7}]
    set x_bus [expr {$cascode_y - $cascode_half - 5.7}]
    set out_bus [expr {$cascode_y + $cascode_half + 2.7}]
    set dbld_bus [expr {$cascode_y + $cascode_half + 5.7}]

    # Place and strap each device, with a Metal4 riser from each strap to its bus
    foreach {cell name slot} $row {
        set x [ax [expr {$slot * $p}]]
        set w [dict get [dict get [list elbal_ma $::ma_size elbal_mb $::mb_size elbal_mbld $::mbld_size] $cell] w]
        set reach [expr {0.45 * $w - 0.3}]
        place $cell $name $x $cascode_y
        strap $cell $x $cascode_y drain 0.5 $reach
        strap $cell $x $cascode_y source -$reach -0.5
        set drain_bus [expr {$cell eq "elbal_mbld" ? $dbld_bus : $out_bus}]
        set source_bus [expr {$cell eq "elbal_ma" ? $dcg_bus : $x_bus}]
        rect via3 [expr {$x - 0.4}] [expr {$cascode_y + 1.0}] [expr {$x + 0.4}] [expr {$cascode_y + 2.0}]
        rect m4 [expr {$x - 0.5}] [expr {$cascode_y + 0.9}] [expr {$x + 0.5}] [expr {$drain_bus + 0.6}]
        rect via3 [expr {$x - 0.4}] [expr {$drain_bus - 0.5}] [expr {$x + 0.4}] [expr {$drain_bus + 0.5}]
        rect via3 [expr {$x - 0.4}] [expr {$cascode_y - 2.0}] [expr {$x + 0.4}] [expr {$cascode_y - 1.0}]
        rect m4 [expr {$x - 0.5}] [expr {$source_bus - 0.6}] [expr {$x + 0.5}] [expr {$cascode_y - 0.9}]
        rect via3 [expr {$x - 0.4}] [expr {$source_bus - 0.5}] [expr {$x + 0.4}] [expr {$source_bus + 0.5}]

        # Gate: MA to the top line (vb_cas), MB and MBLD to the bottom line (vb_casn)
        set side [expr {$cell eq "elbal_ma" ? 1 : -1}]
        gate_tap $cell $x $cascode_y $side
        set bar [expr {$cascode_y + $side * [gate_y $cell]}]
        set line [expr {$side > 0 ? $gate_top : $gate_bottom}]
        set first [lindex [strips $cell drain] 0]
        rect m3 [expr {$x + $first + 0.2}] [expr {min($bar, $line) - 0.2}] [expr {$x + $first + 0.6}] [expr {max($bar, $line) + 0.2}]
    }
    set row_left [ax [expr {-2.5 * $p - 3.5}]]
    set row_right [ax [expr {2.5 * $p + 3.5}]]
    rect m3 $row_left [expr {$gate_top - 0.2}] $row_right [expr {$gate_top + 0.2}]
    rect m3 $row_left [expr {$gate_bottom - 0.2}] $row_right [expr {$gate_bottom + 0.2}]
    rect via3 [ax 14.5] [expr {$gate_top - 0.2}] [ax 15.5] [expr {$gate_top + 0.2}]
    rect m4 [ax 14.5] [expr {$::channel_top - 1.2}] [ax 15.5] [expr {$gate_top + 0.2}]
    rect via3 [ax -15.5] [expr {$gate_bottom - 0.2}] [ax -14.5] [expr {$gate_bottom + 0.2}]
    rect m4 [ax -15.5] [expr {$::channel_top - 1.2}] [ax -14.5] [expr {$gate_bottom + 0.2}]

    # Source buses: dcg from the left spine, x from the right spine
    rect m3 [ax -25.75] [expr {$dcg_bus - 0.75}] [ax [expr {-0.5 * $p + 0.5}]] [expr {$dcg_bus + 0.75}]
    rect via3 [ax -25.75] [expr {$dcg_bus - 0.6}] [ax -24.25] [expr {$dcg_bus + 0.6}]
    rect m3 [ax [expr {-1.5 * $p - 0.5}]] [expr {$x_bus - 0.75}] [ax 25.75] [expr {$x_bus + 0.75}]
    rect via3 [ax 24.25] [expr {$x_bus - 0.6}] [ax 25.75] [expr {$x_bus + 0.6}]

    # Drain buses: outp and outn out to the feedback capacitors, dbld across the centre
    set out_reach [expr {2.5 * $p + 17}]
    rect m3 [ax -$out_reach] [expr {$out_bus - 0.6}] [ax [expr {-0.5 * $p + 0.5}]] [expr {$out_bus + 0.6}]
    rect m3 [ax [expr {0.5 * $p - 0.5}]] [expr {$out_bus - 0.6}] [ax $out_reach] [expr {$out_bus + 0.6}]
    rect m3 [ax [expr {-1.5 * $p - 0.5}]] [expr {$dbld_bus - 0.6}] [ax [expr {1.5 * $p + 0.5}]] [expr {$dbld_bus + 0.6}]

    # Balance stub on outn
    # MA's 0.6 um fingers couple about 2 fF more of drain to source than MB's, so outn gets this Metal3 stub.
    rect m3 [ax 27] [expr {$cascode_y - 4}] [ax 28.2] [expr {$out_bus + 0.6}]

    # Load row: dummy, RLP, RBLD, RLN, dummy
    set slots {-16 dummy -8 outp 0 dbld 8 outn 16 dummy}
    set index 1
    foreach {dx net} $slots {
        set x [ax $dx]
        place elbal_rload xload$index $x $load_y
        incr index
        if {$net eq "dummy"} {
            set top [expr {$load_y + [lindex [terminal elbal_rload R1] 1]}]
            set bottom [expr {$load_y + [lindex [terminal elbal_rload R2] 1]}]
            rect m2 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $top
            rect m1 [expr {$x + 1.9}] [expr {$top - 0.15}] [expr {$x + 2.56}] [expr {$top + 0.08}]
            continue
        }
        set top [res_tap elbal_rload $x $load_y R1]
        rect m3 [expr {$x - 1.9}] [expr {$top - 0.3}] [expr {$x + 1.9}] [expr {$rail_y + 1}]
        set bottom [res_tap elbal_rload $x $load_y R2]
        set bus [expr {$net eq "dbld" ? $dbld_bus : $out_bus}]
        rect via3 [expr {$x - 0.5}] [expr {$bottom - 0.25}] [expr {$x + 0.5}] [expr {$bottom + 0.15}]
        rect m4 [expr {$x - 0.5}] [expr {$bus - 0.6}] [expr {$x + 0.5}] [expr {$bottom + 0.22}]
        rect via3 [expr {$x - 0.4}] [expr {$bus - 0.5}] [expr {$x + 0.4}] [expr {$bus + 0.5}]
    }

    # Supply rail, fed from the right flank
    rect m3 [ax -71.2] $rail_y [ax 132] [expr {$rail_y + 4}]
    via_bars via3 [ax 128] $rail_y [ax 132] [expr {$rail_y + 4}]
    rect m4 [ax 128] [expr {$::channel_top - 1.2}] [ax 132] [expr {$rail_y + 4}]

    # Tie the guard rings of both rows and bring them up to the outer ring
    set previous {}
    foreach {cell name slot} $row {
        set x [ax [expr {$slot * $p}]]
        if {$previous ne ""} {
            ring_link [lindex $previous 0] [lindex $previous 1] $cell $x $cascode_y
        }
        set previous [list $cell $x]
    }
    for {set dx -16} {$dx < 16} {incr dx 8} {
        ring_link elbal_rload [ax $dx] elbal_rload [ax [expr {$dx + 8}]] $load_y
    }
    set edge [expr {[ax [expr {-2.5 * $p}]] - [lindex [half elbal_ma] 0] + 0.3}]
    rect m1 [expr {$edge - 0.8}] $cascode_y [expr {$edge + 0.2}] $ring_top
    rect m1 [expr {$edge - 0.8}] [expr {$load_y - 0.4}] [expr {[ax -16] - 2.5}] [expr {$load_y + 0.4}]
}

# Feedback pair: CF, RF and MF on outp, mirrored by CFd, RFd and MFd on outn
proc feedback_group {} {
    global cascode_y cascode_pitch rail_y ring_top
    set out_reach [expr {2.5 * $cascode_pitch + 17}]
    set out_bus [expr {$cascode_y + $::cascode_half + 2.7}]
    foreach side {-1 1} suffix {"" d} {
        set mf elbal_mf$suffix
        set gf_y [expr {$cascode_y - [gate_y $mf]}]
        set rf_y [expr {$gf_y - [lindex [terminal elbal_rf R1] 1]}]
        set cf_x [ax [expr {$side * ($out_reach + 13)}]]
        set mf_x [ax [expr {$side * ($out_reach + 33)}]]
        set rf_x [ax [expr {$side * 120}]]
        place elbal_cf xcf$suffix $cf_x [expr {$out_bus - 8}]
        place $mf xmf$suffix $mf_x $cascode_y
        place elbal_rf xrf$suffix $rf_x $rf_y

        # Output onto the top plate
        set x [ax [expr {$side * $out_reach}]]
        stack $x $out_bus 3 6
        rect m6 [expr {min($x, $cf_x)}] [expr {$out_bus - 1}] [expr {max($x, $cf_x)}] [expr {$out_bus + 1}]

        # Bottom plate to the gate line of MF and the top of RF
        set tab [expr {$cf_x + $side * 13.7}]
        rect m5 [expr {min($tab, $cf_x) - 0.5}] [expr {$gf_y - 1}] [expr {max($tab, $cf_x) + 0.5}] [expr {$gf_y + 1}]
        rect via4 [expr {$tab - 0.5}] [expr {$gf_y - 0.5}] [expr {$tab + 0.5}] [expr {$gf_y + 0.5}]
        rect m4 [expr {$tab - 0.7}] [expr {$gf_y - 0.7}] [expr {$tab + 0.7}] [expr {$gf_y + 0.7}]
        rect via3 [expr {$tab - 0.5}] [expr {$gf_y - 0.2}] [expr {$tab + 0.5}] [expr {$gf_y + 0.2}]
        rect m3 [expr {min($tab, $rf_x) - 0.7}] [expr {$gf_y - 0.2}] [expr {max($tab, $rf_x) + 0.7}] [expr {$gf_y + 0.2}]
        gate_tap $mf $mf_x $cascode_y -1
        res_tap elbal_rf $rf_x $rf_y R1

        # RF bottom to the vg_f riser
        set bottom [res_tap elbal_rf $rf_x $rf_y R2]
        rect m3 [expr {$rf_x - 0.45}] [expr {$bottom - 1.4}] [expr {$rf_x + 0.45}] [expr {$bottom + 0.2}]
        rect via3 [expr {$rf_x - 0.35}] [expr {$bottom - 1.3}] [expr {$rf_x + 0.35}] [expr {$bottom - 0.6}]
        rect m4 [expr {$rf_x - 0.5}] [expr {$::channel_top - 1.2}] [expr {$rf_x + 0.5}] [expr {$bottom - 0.5}]

        # Input onto the source (and for MFd the drain) through a stack beside the device
        set in_x [expr {$mf_x - $side * 4}]
        set spine_x [ax [expr {$side * 75}]]
        rect m6 [expr {min($spine_x, $in_x) - 1}] [expr {$cascode_y + 0.3}] [expr {max($spine_x, $in_x) + 0.95}] [expr {$cascode_y + 2.3}]
        stack $in_x [expr {$cascode_y + 1.0}] 3 6
        set near [expr {$mf_x - $side * 0.415}]
        set far [expr {$mf_x + $side * 0.415}]
        rect via2 [expr {$near - 0.1}] [expr {$cascode_y + 0.4}] [expr {$near + 0.1}] [expr {$cascode_y + 0.8}]
        if {$side < 0} {
            rect m3 [expr {$near - 0.1}] [expr {$cascode_y + 0.3}] $in_x [expr {$cascode_y + 0.9}]

            # MF drain up to the vdd rail
            rect via2 [expr {$far - 0.1}] [expr {$cascode_y - 0.6}] [expr {$far + 0.1}] $cascode_y
            rect via3 [expr {$far - 0.1}] [expr {$cascode_y - 0.6}] [expr {$far + 0.1}] $cascode_y
            rect m3 [expr {$far - 0.2}] [expr {$cascode_y - 0.7}] [expr {$far + 0.2}] [expr {$cascode_y + 0.1}]
            rect m4 [expr {$far - 0.3}] [expr {$cascode_y - 0.7}] [expr {$far + 0.3}] [expr {$rail_y + 4}]
            rect via3 [expr {$far - 0.3}] [expr {$rail_y + 0.5}] [expr {$far + 0.3}] [expr {$rail_y + 3.5}]
        } else {
            rect via2 [expr {$far - 0.1}] [expr {$cascode_y + 0.4}] [expr {$far + 0.1}] [expr {$cascode_y + 0.8}]
            rect m3 $in_x [expr {$cascode_y + 0.3}] [expr {$far + 0.1}] [expr {$cascode_y + 0.9}]
        }

        # Guard ring up to the outer ring
        set ring [expr {[lindex [half $mf] 1] - 0.5}]
        rect m1 [expr {$mf_x - 0.3}] [expr {$cascode_y + $ring}] [expr {$mf_x + 0.3}] $ring_top
    }
}

# Substrate ring around the whole core, on vss
proc substrate_ring {} {
    global bias_x bias_y bias_W ring_top
    set x1 [expr {$bias_x - 8.18}]
    set x2 [expr {$bias_x + $bias_W + 8.18}]
    set y1 [expr {$bias_y - 8.18}]
    set y2 [expr {$ring_top + 0.18}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.36}]  $x1 [expr {$y2 - 0.36}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.36}] $y2  [expr {$x2 - 0.36}] $y1 $x2 $y2] {
        box values ${a}um ${b}um ${c}um ${d}um
        sg13g2::subconn_draw
    }

    # Tie the ring to the Metal1 vss bus of the bias block
    rect m1 [expr {$x1 + 0.1}] [expr {$bias_y + 71.5}] [expr {$bias_x + 1.0}] [expr {$bias_y + 73.0}]
}

# Draw the core
load elbal -silent
box values 0 0 0 0
bias_block $bias_x $bias_y
channel
cin_pair
cg_group
cs_group
cascode_group
feedback_group
substrate_ring

# Label the ports
set out_bus [expr {$cascode_y + $cascode_half + 2.7}]
port_label in m6 [ax -2] [expr {$cin_y - 2}] [ax 2] [expr {$cin_y + 2}]
port_label outp m3 [ax -30] [expr {$out_bus - 0.6}] [ax -28] [expr {$out_bus + 0.6}]
port_label outn m3 [ax 28] [expr {$out_bus - 0.6}] [ax 30] [expr {$out_bus + 0.6}]
port_label iref m3 [expr {$bias_x + 9.5}] [expr {$stub_top + 2}] [expr {$bias_x + 10.5}] [expr {$stub_top + 3}]
port_label vdd m3 [ax 100] $rail_y [ax 102] [expr {$rail_y + 4}]
port_label vss m4 [ax 140] [expr {$stub_top + 2}] [ax 142] [expr {$stub_top + 6}]

# Save and write GDS
select top cell
set outline [box values]
puts "elbal: outline $outline"
save elbal
puts "elbal: saved build/layout/elbal.mag"
gds write ../gds/elbal_magic.gds
puts "elbal: wrote build/gds/elbal_magic.gds"
quit -noprompt
