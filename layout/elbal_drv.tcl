# Elbal bypass driver

# Device sizes (MOS w is the width of one finger)
set mpw_size    {w 0.5 l 20 nf 1}
set mpinv_size  {w 8 l 0.45 nf 2}
set mninv_size  {w 8 l 0.45 nf 1}

# Draw the driver devices
# The long gate of MPW gets no Metal2 bar, which would crowd the Metal2 of its strips (M2.b).
proc drv_devices {} {
    core_nmos elbal_mpw [dict merge $::mpw_size {viagate 0}]
    core_pmos elbal_mpinv $::mpinv_size
    core_nmos elbal_mninv $::mninv_size
}

# Driver around a vss spine at x, inverters in one row at y, MPW above them
# The first inverter (byp to byp_off) lies left of the spine, the second (byp_off to byp_on) right of it.
# Returns the pads of byp (Metal3) and of the byp_off and byp_on risers (Metal4).
proc drv_group {x y spine_bottom supply_x} {
    set n_half [lindex [half elbal_mninv] 0]
    set p_half [lindex [half elbal_mpinv] 0]
    set gate [gate_y elbal_mninv]
    set left_x [expr {$x - 3.5 - $n_half - 2.5 - $p_half}]
    set pins {}

    # Place and wire each inverter
    foreach side {-1 1} {
        set mn_x [expr {$x + $side * 3.5}]
        set mp_x [expr {$mn_x + $side * ($n_half + 2.5 + $p_half)}]
        place elbal_mninv xmn[expr {$side < 0 ? 1 : 2}] $mn_x $y
        place elbal_mpinv xmp[expr {$side < 0 ? 1 : 2}] $mp_x $y

        # Strap the output: the nmos strip away from the spine and the inner pmos strip
        set out_x [expr {$mn_x + $side * 0.415}]
        rect via2 [expr {$out_x - 0.1}] [expr {$y + 0.5}] [expr {$out_x + 0.1}] [expr {$y + 3.2}]
        rect via2 [expr {$mp_x - 0.1}] [expr {$y + 0.5}] [expr {$mp_x + 0.1}] [expr {$y + 3.2}]
        set reach [expr {$side < 0 ? $x + 1.0 : $out_x - 0.3}]
        rect m3 [expr {min($mp_x - 0.3, $reach)}] [expr {$y + 0.4}] [expr {max($mp_x + 0.3, $reach)}] [expr {$y + 3.3}]

        # Tie the sources to the rings: the nmos strip on the spine side, both outer pmos strips
        set source_x [expr {$mn_x - $side * 0.415}]
        rect m1 [expr {min($source_x, $mn_x - $side * 0.95)}] [expr {$y - 1}] \
            [expr {max($source_x, $mn_x - $side * 0.95)}] [expr {$y + 1}]
        rect m1 [expr {$mp_x - 1.35}] [expr {$y - 1}] [expr {$mp_x - 0.75}] [expr {$y + 1}]
        rect m1 [expr {$mp_x + 0.75}] [expr {$y - 1}] [expr {$mp_x + 1.35}] [expr {$y + 1}]

        # Join both gates
        gate_tap elbal_mninv $mn_x $y 1
        gate_tap elbal_mpinv $mp_x $y 1
        set inner [expr {$side < 0 ? $mn_x + 0.3 : $x - 1.0}]
        rect m3 [expr {min($mp_x - 0.63, $inner)}] [expr {$y + $gate - 0.2}] \
            [expr {max($mp_x + 0.63, $inner)}] [expr {$y + $gate + 0.2}]

        # Leave an output pad between the two devices
        set riser_x [expr {($mn_x + $mp_x) / 2.0 + $side * ($n_half - $p_half) / 2.0}]
        rect via3 [expr {$riser_x - 0.5}] [expr {$y + 1.0}] [expr {$riser_x + 0.5}] [expr {$y + 3.0}]
        rect m4 [expr {$riser_x - 0.5}] [expr {$y + 0.9}] [expr {$riser_x + 0.5}] [expr {$y + 3.1}]
        dict set pins [expr {$side < 0 ? "byp_off" : "byp_on"}] [list $riser_x [expr {$y + 0.9}]]

        # Tie the nmos ring to the vss spine and the pmos ring up to the supply line
        ring_tie elbal_mninv $mn_x [expr {$y - 3}] $x
        rect m1 [expr {$mp_x - 0.4}] [expr {$y + [well_ring elbal_mpinv 1]}] [expr {$mp_x + 0.4}] [expr {$y + 9.4}]
        vias {via1 via2} [expr {$mp_x - 0.4}] [expr {$y + 8.1}] [expr {$mp_x + 0.4}] [expr {$y + 9.4}]
    }

    # Join the first output to the second gate across the spine
    rect m3 [expr {$x - 1.0}] [expr {$y + 0.4}] [expr {$x + 1.0}] [expr {$y + $gate + 0.2}]

    # Extend the vss spine up from CPHASE, and run the supply line out to the vdd spine
    rect m4 [expr {$x - 2}] $spine_bottom [expr {$x + 2}] [expr {$y - 2.5}]
    rect m3 [expr {$left_x - 0.4}] [expr {$y + 8}] [expr {$supply_x + 1}] [expr {$y + 9.5}]
    rect via3 [expr {$supply_x - 0.5}] [expr {$y + 8.1}] [expr {$supply_x + 0.5}] [expr {$y + 9.4}]

    # Hold byp low with MPW: drain down to the first gate bar, source onto its ring, gate on the supply line
    set mpw_y [expr {$y + 14}]
    set gate_bar [expr {$y + $gate}]
    place elbal_mpw xmpw $x $mpw_y
    set byp_x [expr {$x - 10.19}]
    strip_pad $byp_x $mpw_y
    strip_pad [expr {$x + 10.19}] $mpw_y
    rect via2 [expr {$byp_x - 0.1}] [expr {$mpw_y - 0.1}] [expr {$byp_x + 0.1}] [expr {$mpw_y + 0.1}]
    rect m3 [expr {$byp_x - 0.5}] [expr {$mpw_y - 0.3}] [expr {$byp_x + 0.5}] [expr {$mpw_y + 0.3}]
    rect via3 [expr {$byp_x - 0.4}] [expr {$mpw_y - 0.25}] [expr {$byp_x + 0.4}] [expr {$mpw_y + 0.25}]
    rect m4 [expr {$byp_x - 0.5}] [expr {$gate_bar - 0.3}] [expr {$byp_x + 0.5}] [expr {$mpw_y + 0.3}]
    rect via3 [expr {$byp_x - 0.4}] [expr {$gate_bar - 0.2}] [expr {$byp_x + 0.4}] [expr {$gate_bar + 0.2}]
    rect m1 [expr {$x + 10.3}] [expr {$mpw_y - 0.15}] [expr {$x + 10.7}] [expr {$mpw_y + 0.15}]
    set gate_pad [long_gate_via $x [expr {$mpw_y - [gate_y elbal_mpw]}] -1]
    rect m3 [expr {$x - 0.3}] [expr {$y + 9.3}] [expr {$x + 0.3}] $gate_pad

    # Tie the MPW ring onto both nmos rings
    set top [expr {$y + [lindex [half elbal_mninv] 1] - 0.5}]
    set bottom [expr {$mpw_y - [lindex [half elbal_mpw] 1] + 0.5}]
    foreach side {-1 1} {
        set mn_x [expr {$x + $side * 3.5}]
        rect m1 [expr {$mn_x - 0.4}] $top [expr {$mn_x + 0.4}] $bottom
    }
    dict set pins byp [list $byp_x $gate_bar]
    return $pins
}
