# Elbal layout procedures

# Label centres and half sizes of the surveyed cells
set geometry {}

# Finger counts of the core nmos cells and widths of the core resistors
set fingers {}
set res_width {}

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
    puts "layout: drew $cell ($kind)"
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

# Draw a core nmos, note its finger count and survey it
proc core_nmos {cell size} {
    device sg13_hv_nmos $cell [dict merge $size {guard 1 conn_gates 1 viasrc 90 viadrn 90}]
    dict set ::fingers $cell [dict get $size nf]
    survey $cell
}

# Draw a core pmos, note its finger count and survey it
# Its guard ring lies in the NWell margin, 0.77 um inside the cell's edge, where an nmos ring lies 0.5 um inside.
proc core_pmos {cell size} {
    device sg13_hv_pmos $cell [dict merge $size {guard 1 conn_gates 1 viasrc 90 viadrn 90}]
    dict set ::fingers $cell [dict get $size nf]
    survey $cell
}

# Via1 and via2 at x on the thin Metal1 gate bar of a long device, the bar at y on side 1 (top) or -1
# The Metal1 pad grows toward the channel, because the guard ring lies only 0.21 um beyond the bar.
proc long_gate_via {x y side} {
    set inner [expr {$y - $side * 0.17}]
    set outer [expr {$y + $side * 0.08}]
    rect m1 [expr {$x - 0.25}] [expr {min($inner, $outer)}] [expr {$x + 0.25}] [expr {max($inner, $outer)}]
    set centre [expr {$y - $side * 0.045}]
    rect via1 [expr {$x - 0.1}] [expr {$centre - 0.1}] [expr {$x + 0.1}] [expr {$centre + 0.1}]
    rect m2 [expr {$x - 0.2}] [expr {$centre - 0.2}] [expr {$x + 0.2}] [expr {$centre + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$centre - 0.1}] [expr {$x + 0.1}] [expr {$centre + 0.1}]
    rect m3 [expr {$x - 0.3}] [expr {$centre - 0.3}] [expr {$x + 0.3}] [expr {$centre + 0.3}]
    return $centre
}

# Metal2 pad over the short strip of a narrow device, which alone misses the Metal2 area rule (M2.d)
proc strip_pad {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# Draw a core rppd, note its width and survey it
proc core_resistor {cell size} {
    device rppd $cell [dict merge $size {bar 0}]
    dict set ::res_width $cell [dict get $size w]
    survey $cell
}

# Draw a core MIM capacitor and survey it
# The Magic generator stops at 30 um a side, the kit's MIM limit is 5625 um2.
proc core_mim {cell size} {
    device cap_cmim $cell [dict merge $size {wmax 75 lmax 75}]
    survey $cell
}
