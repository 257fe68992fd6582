# Elbal feedback block

# Device sizes (MOS w is the width of one finger)
set mf_size     {w 2.5 l 0.45 nf 1}
set mfd_size    {w 2.5 l 0.45 nf 1}
set rf_size     {w 0.5 l 100}
set cf_size     {w 20 l 20}

# Draw the feedback devices
proc feedback_devices {} {
    core_nmos elbal_mf $::mf_size
    core_nmos elbal_mfd $::mfd_size
    core_resistor elbal_rf $::rf_size
    core_mim elbal_cf $::cf_size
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
