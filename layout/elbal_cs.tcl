# Elbal CS block

# Device sizes (MOS w is the width of one finger)
set mcs_size    {w 8.5 l 0.45 nf 8}
set mbld_size   {w 12.5 l 0.8 nf 4}
set rcs_size    {w 0.5 l 30}
set cin_size    {w 70 l 70}

# Draw the CS devices
# MBLD is placed by cascode_group, interdigitated with MA and MB.
proc cs_devices {} {
    core_nmos elbal_mcs $::mcs_size
    core_nmos elbal_mbld $::mbld_size
    core_resistor elbal_rcs $::rcs_size
    core_mim elbal_cin $::cin_size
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
    set rcs_y [expr {$cin_y - 18}]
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
