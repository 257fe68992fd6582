# Elbal steering block

# Device sizes (MOS w is the width of one finger)
set mas_size    {w 16 l 0.6 nf 2}
set mbs_size    {w 12.5 l 0.8 nf 4}
set mpa_size    {w 20 l 0.45 nf 20}
set mpb_size    {w 20 l 0.45 nf 50}
set md_size     {w 4 l 0.45 nf 1}
set msd_size    {w 10 l 0.45 nf 6}
set mud_size    {w 0.5 l 20 nf 1}
set cd_size     {w 17 l 17}

# Draw the steering devices
# The long gate of MUD gets no Metal2 bar, which would crowd the Metal2 of its strips (M2.b).
proc steer_devices {} {
    core_nmos elbal_mas $::mas_size
    core_nmos elbal_mbs $::mbs_size
    core_pmos elbal_mpa $::mpa_size
    core_pmos elbal_mpb $::mpb_size
    core_nmos elbal_md $::md_size
    core_nmos elbal_msd $::msd_size
    core_pmos elbal_mud [dict merge $::mud_size {viagate 0}]
    core_mim elbal_cd $::cd_size
}

# Inset of a pmos guard ring from its cell's edge
proc well_ring {cell axis} {
    return [expr {[lindex [half $cell] $axis] - 0.77}]
}

# One steering array in rows, columns listed from the axis outwards
# Inner strips go to the source spine, outer strips to the supply spine and the top gate bars to the gate riser.
proc steer_array {cell name size columns rows spine riser supply} {
    set reach [expr {0.45 * [dict get $size w] - 0.3}]
    set gate [gate_y $cell]
    set ring [expr {[lindex [half $cell] 1] - 0.5}]
    set near [ax [lindex $columns 0]]
    set far [ax [lindex $columns end]]
    set spine [ax $spine]
    set riser [ax $riser]
    set supply [ax $supply]
    set index 1
    foreach y $rows {
        set previous {}
        foreach dx $columns {
            set x [ax $dx]
            place $cell $name$index $x $y
            incr index
            strap_device $cell $x $y source drain $reach
            if {$previous ne ""} {
                ring_link $cell [expr {min($x, $previous)}] $cell [expr {max($x, $previous)}] $y
            }
            set previous $x
        }

        # Join the inner strips to the source spine
        rect m3 [expr {min($spine - 0.75, $far - 0.3)}] [expr {$y + $reach - 1.1}] \
            [expr {max($spine + 0.75, $far + 0.3)}] [expr {$y + $reach + 0.1}]
        rect via3 [expr {$spine - 0.5}] [expr {$y + $reach - 1.0}] [expr {$spine + 0.5}] [expr {$y + $reach}]

        # Join the outer strips to the vdd spine
        rect m3 [expr {min($supply - 1, $near)}] [expr {$y - $reach - 0.1}] \
            [expr {max($supply + 1, $near)}] [expr {$y - $reach + 1.9}]
        rect via3 [expr {$supply - 0.5}] [expr {$y - $reach + 0.1}] [expr {$supply + 0.5}] [expr {$y - $reach + 1.7}]

        # Join the gates to the riser, on a bar widened over the ring for a low resistance
        rect m3 [expr {min($riser - 1, $far - 0.8)}] [expr {$y + $gate - 0.2}] \
            [expr {max($riser + 1, $far + 0.8)}] [expr {$y + $gate + 1.2}]
        rect via3 [expr {$riser - 0.5}] [expr {$y + $gate}] [expr {$riser + 0.5}] [expr {$y + $gate + 1.0}]
    }

    # Join the rows' rings at the outer column
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        rect m1 [expr {$far - 0.4}] [expr {$lower + $ring}] [expr {$far + 0.4}] [expr {$upper - $ring}]
    }
}

# Steering band: MAS on the CG side, MBS on the CS side, CD with MSD and MUD between them
proc steer_group {} {
    global band_y steer_y steer_top rail_y

    # Place and wire the two arrays
    set mas_half [lindex [half elbal_mas] 1]
    set mbs_half [lindex [half elbal_mbs] 1]
    set mas_rows [list [expr {$steer_y + $mas_half}] [expr {$steer_top - $mas_half}]]
    set mbs_rows [list [expr {$steer_y + $mbs_half}] [expr {($steer_y + $steer_top) / 2.0}] [expr {$steer_top - $mbs_half}]]
    steer_array elbal_mas xmas $::mas_size {-30 -36 -42 -48 -54 -60 -66} $mas_rows -25 -20 -71
    steer_array elbal_mbs xmbs $::mbs_size {30.5 39.3 48.1 56.9 65.7} $mbs_rows 25 20 71

    # Tie the bottom rows' rings to the top MCG and MCS rings
    set cg_ring [expr {$band_y + 35 + [lindex [half elbal_mcg] 1] - 0.5}]
    rect m1 [ax -36.4] $cg_ring [ax -35.6] [expr {$steer_y + 0.5}]
    rect m1 [ax 31.8] $cg_ring [ax 32.6] [expr {$steer_y + 0.5}]

    # Run the supply line under the band, fed by a spine on each side from the load rail
    rect m3 [ax -72] [expr {$steer_y - 3}] [ax 72] [expr {$steer_y - 1}]
    foreach dx {-71 71} {
        set x [ax $dx]
        rect m4 [expr {$x - 1}] [expr {$steer_y - 3}] [expr {$x + 1}] [expr {$rail_y + 4}]
        rect via3 [expr {$x - 0.5}] [expr {$steer_y - 2.8}] [expr {$x + 0.5}] [expr {$steer_y - 1.2}]
        rect via3 [expr {$x - 0.5}] [expr {$rail_y + 0.5}] [expr {$x + 0.5}] [expr {$rail_y + 3.5}]
    }
    rect m3 [ax -72] $rail_y [ax -71] [expr {$rail_y + 4}]

    steer_switches
    steer_shunt
}

# Gate switches on the axis, under the band: MPB, then MPA with MDA and MDB beside it
# The bias risers vb_casn (-15) and vb_cas (+15) run up through both, so each switch taps its riser in place.
proc steer_switches {} {
    global steer_y
    set mpb_y [expr {$steer_y - 40.4}]
    set mpa_y [expr {$steer_y - 15.4}]
    set md_y [expr {$mpa_y + 8}]
    set reach [expr {0.45 * [dict get $::mpa_size w] - 0.3}]
    place elbal_mpb xmpb [ax 0] $mpb_y
    place elbal_mpa xmpa [ax 0] $mpa_y
    place elbal_md xmda [ax -17.5] $md_y
    place elbal_md xmdb [ax 17.5] $md_y

    # MPB: gsb up the riser at +20, vb_casn from its riser
    strap_device elbal_mpb [ax 0] $mpb_y drain source $reach
    rect via3 [ax 19.5] [expr {$mpb_y + 1}] [ax 20.5] [expr {$mpb_y + $reach - 0.5}]
    rect via3 [ax -15.4] [expr {$mpb_y - $reach + 0.5}] [ax -14.6] [expr {$mpb_y - 1}]

    # MPA: gsa out past MDA to the riser at -20, vb_cas from its riser
    strap_device elbal_mpa [ax 0] $mpa_y drain source $reach
    rect m3 [ax -21] [expr {$mpa_y + 0.4}] [ax -8] [expr {$mpa_y + $reach + 0.1}]
    rect via3 [ax -20.5] [expr {$mpa_y + 1}] [ax -19.5] [expr {$mpa_y + $reach - 0.5}]
    rect m3 [ax 7] [expr {$mpa_y - $reach - 0.1}] [ax 15.7] [expr {$mpa_y - 0.4}]
    rect via3 [ax 14.6] [expr {$mpa_y - $reach + 0.5}] [ax 15.4] [expr {$mpa_y - 1}]

    # Gate risers for gsa and gsb, wide, up to the top gate bars of the arrays
    set top_gate [expr {$::steer_top - [lindex [half elbal_mas] 1] + [gate_y elbal_mas] + 1.2}]
    rect m4 [ax -21] [expr {$mpa_y + 0.4}] [ax -19] $top_gate
    set top_gate [expr {$::steer_top - [lindex [half elbal_mbs] 1] + [gate_y elbal_mbs] + 1.2}]
    rect m4 [ax 19] [expr {$mpb_y + 0.4}] [ax 21] $top_gate

    # MDA pulls gsa down: drain onto the MPA strap, source onto its ring
    rect via2 [ax -17.185] [expr {$md_y - 1.6}] [ax -16.985] [expr {$md_y + 0.6}]
    rect m1 [ax -18.5] [expr {$md_y - 1}] [ax -17.85] [expr {$md_y + 1}]
    gate_tap elbal_md [ax -17.5] $md_y 1

    # MDB pulls gsb down: drain to the gsb riser, source onto its ring
    rect via2 [ax 17.815] [expr {$md_y - 1.6}] [ax 18.015] [expr {$md_y + 0.6}]
    rect m3 [ax 17.6] [expr {$md_y - 1.7}] [ax 21] [expr {$md_y + 0.7}]
    rect via3 [ax 19.5] [expr {$md_y - 1.5}] [ax 20.5] [expr {$md_y + 0.5}]
    rect m1 [ax 16.5] [expr {$md_y - 1}] [ax 17.15] [expr {$md_y + 1}]
    gate_tap elbal_md [ax 17.5] $md_y 1

    # Gate line of MPA, MDA and MDB, and the byp_off riser down to MPB's gate
    set gate [expr {$mpa_y + [gate_y elbal_mpa]}]
    rect m3 [ax -17.8] [expr {$gate - 0.2}] [ax 17.8] [expr {$gate + 0.2}]
    rect via3 [ax -12.5] [expr {$gate - 0.2}] [ax -11.5] [expr {$gate + 0.2}]
    set gate [expr {$mpb_y + [gate_y elbal_mpb]}]
    rect via3 [ax -12.5] [expr {$gate - 0.2}] [ax -11.5] [expr {$gate + 0.2}]
    rect m4 [ax -12.5] [expr {$gate - 0.3}] [ax -11.5] [expr {$steer_y + 21.5}]
    rect via3 [ax -12.4] [expr {$steer_y + 20.6}] [ax -11.6] [expr {$steer_y + 21.4}]
    dict set ::steer_inputs byp_off [list [ax -12] [expr {$steer_y + 21}]]

    # Rings: MPB onto MPA, MPA up to the supply line, MDA and MDB onto the top MCG and MCS rings
    set top [expr {$mpb_y + [well_ring elbal_mpb 1]}]
    set bottom [expr {$mpa_y - [well_ring elbal_mpa 1]}]
    foreach dx {-5 5} {
        rect m1 [ax [expr {$dx - 0.4}]] $top [ax [expr {$dx + 0.4}]] $bottom
    }
    rect m1 [ax -0.5] [expr {$mpa_y + [well_ring elbal_mpa 1]}] [ax 0.5] [expr {$steer_y - 1.2}]
    vias {via1 via2} [ax -0.4] [expr {$steer_y - 2.8}] [ax 0.4] [expr {$steer_y - 1.2}]
    set edge [expr {35 - [lindex [half elbal_mcg] 0] + 0.5}]
    set md_edge [expr {17.5 + [lindex [half elbal_md] 0] - 0.5}]
    rect m1 [ax -$edge] [expr {$md_y - 1.4}] [ax -$md_edge] [expr {$md_y - 0.6}]
    rect m1 [ax $md_edge] [expr {$md_y - 1.4}] [ax $edge] [expr {$md_y - 0.6}]
}

# CD under the dcg bus, MSD and MUD under it on td
proc steer_shunt {} {
    global steer_y steer_top cascode_y cascode_half
    set mud_y [expr {$steer_y + 2.5}]
    set msd_y [expr {$steer_y + 13}]
    set cd_y [expr {$steer_top - 9.6}]
    set dcg_bus [expr {$cascode_y - $cascode_half - 2.7}]
    place elbal_mud xmud [ax 0] $mud_y
    place elbal_msd xmsd [ax 0] $msd_y
    place elbal_cd xcd [ax -4.5] $cd_y

    # CD: top plate onto the dcg bus, bottom plate to the td riser
    rect m6 [ax -9] $cd_y [ax -7] [expr {$dcg_bus + 0.95}]
    stack [ax -8] $dcg_bus 3 6
    rect m5 [ax -4.5] [expr {$cd_y - 1}] [ax 11] [expr {$cd_y + 1}]
    rect via4 [ax 9.5] [expr {$cd_y - 0.5}] [ax 10.5] [expr {$cd_y + 0.5}]
    rect m4 [ax 9.3] [expr {$mud_y - 0.3}] [ax 10.7] [expr {$cd_y + 0.7}]

    # MSD: td on the inner strips, vss on the outer ones and its ring, gate to byp_on
    set reach [expr {0.45 * [dict get $::msd_size w] - 0.3}]
    strap_device elbal_msd [ax 0] $msd_y source drain $reach
    rect m3 [ax 1.5] [expr {$msd_y + 3.0}] [ax 10.7] [expr {$msd_y + 4.3}]
    rect via3 [ax 9.6] [expr {$msd_y + 3.1}] [ax 10.4] [expr {$msd_y + 4.2}]
    rect m3 [ax -5.4] [expr {$msd_y - 4.3}] [ax -2.0] [expr {$msd_y - 3.0}]
    vias {via1 via2} [ax -5.3] [expr {$msd_y - 4.2}] [ax -4.7] [expr {$msd_y - 3.1}]
    set gate [expr {$msd_y + [gate_y elbal_msd]}]
    rect m3 [ax -6.5] [expr {$gate - 0.2}] [ax -1.5] [expr {$gate + 0.2}]
    rect via3 [ax -6.4] [expr {$gate - 0.2}] [ax -5.6] [expr {$gate + 0.2}]

    # Tie the MSD ring and its vss strap to the inner MAS ring
    set mas_edge [expr {30 - [lindex [half elbal_mas] 0] + 0.5}]
    set msd_edge [expr {[lindex [half elbal_msd] 0] - 0.5}]
    rect m1 [ax -$mas_edge] [expr {$msd_y - 4.05}] [ax -$msd_edge] [expr {$msd_y - 3.25}]

    # MUD: vdd strip and ring to the supply line, td strip to the riser, gate to byp_on
    rect m1 [ax -10.7] [expr {$mud_y - 0.15}] [ax -10.1] [expr {$mud_y + 0.15}]
    rect m1 [ax -0.5] [expr {$steer_y - 2.8}] [ax 0.5] [expr {$mud_y - [well_ring elbal_mud 1]}]
    strip_pad [ax -10.19] $mud_y
    strip_pad [ax 10.19] $mud_y
    rect via2 [ax 10.09] [expr {$mud_y - 0.1}] [ax 10.29] [expr {$mud_y + 0.1}]
    rect m3 [ax 9.3] [expr {$mud_y - 0.3}] [ax 10.7] [expr {$mud_y + 0.3}]
    rect via3 [ax 9.6] [expr {$mud_y - 0.2}] [ax 10.4] [expr {$mud_y + 0.2}]
    set gate [long_gate_via [ax -6] [expr {$mud_y + [gate_y elbal_mud]}] 1]
    rect via3 [ax -6.2] [expr {$gate - 0.2}] [ax -5.8] [expr {$gate + 0.2}]

    # byp_on riser from MUD past MSD to its track
    rect m4 [ax -6.5] [expr {$gate - 0.3}] [ax -5.5] [expr {$steer_y + 24.5}]
    rect via3 [ax -6.4] [expr {$steer_y + 23.6}] [ax -5.6] [expr {$steer_y + 24.4}]
    dict set ::steer_inputs byp_on [list [ax -6] [expr {$steer_y + 24}]]
}
