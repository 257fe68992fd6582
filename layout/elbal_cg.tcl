# Elbal CG block

# Device sizes (MOS w is the width of one finger)
set mcg_size    {w 9.2 l 0.45 nf 8}
set msink_size  {w 9.375 l 0.45 nf 8}
set rsink_size  {w 2 l 6}
set cphase_size {w 5 l 5}
set cn2_size    {w 14 l 14}

# Draw the CG devices
proc cg_devices {} {
    core_nmos elbal_mcg $::mcg_size
    core_nmos elbal_msink $::msink_size
    core_resistor elbal_rsink $::rsink_size
    core_mim elbal_cphase $::cphase_size
    core_mim elbal_cn2 $::cn2_size
}

# Run a gate bus on Metal3 from the axis side to a Metal4 trunk that rises from the channel
proc gate_trunk {gate dx} {
    rect m3 [ax $dx] [expr {$gate - 0.2}] [ax -31] [expr {$gate + 0.2}]
    rect via3 [ax $dx] [expr {$gate - 0.2}] [ax [expr {$dx + 1}]] [expr {$gate + 0.2}]
    rect m4 [ax $dx] [expr {$::channel_top - 1.2}] [ax [expr {$dx + 1}]] [expr {$gate + 0.2}]
}

# CG and sink group: MCG over MSINK over RSINK, CPHASE and CN2 on the left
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
    rect m6 [ax -90] [expr {$cap_y - 1}] [ax -80.5] [expr {$cap_y + 1}]
    stack [ax -82] $cap_y 4 6
    rect m4 [ax -82.7] [expr {$mcg_y + 1.0}] [ax -81.3] $cap_y
    rect m5 [ax -100.5] [expr {$cap_y - 1}] [ax -90] [expr {$cap_y + 1}]
    rect via4 [ax -99.7] [expr {$cap_y - 0.5}] [ax -98.7] [expr {$cap_y + 0.5}]
    rect m4 [ax -100] [expr {$::channel_top - 1.2}] [ax -96] [expr {$cap_y + 1}]

    # Place CN2 above CPHASE, its top plate on the in lead and its bottom plate on dcg
    set cn2_y [expr {$::cascode_y + 12.75}]
    place elbal_cn2 xcn2 [ax -90] $cn2_y
    rect m6 [ax -90] [expr {$cn2_y - 1}] [ax -74] [expr {$cn2_y + 1}]
    rect m6 [ax -76] [expr {$::cascode_y + 2.3}] [ax -74] [expr {$cn2_y + 1}]
    rect m5 [ax -90] [expr {$cn2_y - 6}] [ax -81.2] [expr {$cn2_y - 4}]
    rect via4 [ax -82.5] [expr {$cn2_y - 5.5}] [ax -81.5] [expr {$cn2_y - 4.5}]
    rect m4 [ax -82.7] $cap_y [ax -81.3] [expr {$cn2_y - 4.3}]

    # Tie the guard rings to the vss spine
    foreach {cell y count} [list elbal_rsink $rsink_y 4 elbal_msink $msink_y 4 elbal_mcg $mcg_y 3] {
        for {set k 0} {$k < $count - 1} {incr k} {
            set x [ax [lindex $columns $k]]
            ring_link $cell [expr {$x - 10}] $cell $x $y
        }
        ring_tie $cell [ax [lindex $columns [expr {$count - 1}]]] $y [ax -98]
    }
}
