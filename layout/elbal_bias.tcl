# Elbal bias block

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
    device sg13_hv_nmos bias_mcsr [dict merge $mos {w 8.5 l 0.45 nf 1}]
    device sg13_hv_nmos bias_mar [dict merge $mos {w 1.4 l 0.6 nf 1}]
    device rppd bias_rsr {w 4 l 63.6 bar 0}
    device rppd bias_rsf {w 0.5 l 40 bar 0}
    device rppd bias_rinr {w 0.5 l 27 bar 0}
    device rppd bias_rcas {w 0.5 l 100 bar 0}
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
        bias_r m1 [expr {$xi - 0.5}] 72.5 [expr {$xi + 0.5}] [expr {$y - 4.84}]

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
    bias_r m1 [expr {$x2 + 0.2}] [expr {$y + 4.84}] [expr {$x2 + 1.2}] [expr {$yb - 6.84}]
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
