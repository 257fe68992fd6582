# Elbal cascode block

# Device sizes (MOS w is the width of one finger)
set ma_size     {w 16 l 0.6 nf 4}
set mb_size     {w 12.5 l 0.8 nf 4}
set rload_size  {w 4 l 6.85}

# Draw the cascodes and loads
proc cascode_devices {} {
    core_nmos elbal_ma $::ma_size
    core_nmos elbal_mb $::mb_size
    core_resistor elbal_rload $::rload_size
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
