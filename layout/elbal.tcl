# Elbal core layout

# Load the shared procedures and the blocks
set layout_dir [file dirname [file normalize [info script]]]
foreach file {procs.tcl elbal_bias.tcl elbal_cg.tcl elbal_cs.tcl elbal_casc.tcl elbal_fb.tcl \
              elbal_steer.tcl elbal_drv.tcl} {
    source [file join $layout_dir $file]
}

file mkdir build/layout build/gds
cd build/layout

# Start from empty cells, since load would read the last run's views
foreach view [glob -nocomplain *.mag] {
    file delete $view
}
units microns
drc off

# Bias block origin
set bias_x 0
set bias_y 0

# Generate the devices
cg_devices
cs_devices
cascode_devices
feedback_devices
steer_devices
drv_devices

# Common geometry
set axis [expr {$bias_x + 175}]
set stub_top [expr {$bias_y + $bias_H + 2.0}]
set channel_top [expr {$stub_top + 19}]
set cin_half [expr {[dict get $cin_size w] / 2.0 + 0.6}]
set cin_y [expr {$channel_top + 2 + $cin_half}]
set band_y [expr {$channel_top + 4 + 2 * $cin_half + 4}]

# Steering band between the CG and CS rows and the cascode row, its gate switches under it on the axis
set steer_y [expr {$band_y + 46.6}]
set steer_top [expr {$steer_y + 48.2}]

set cascode_pitch 8
set cascode_half 0
foreach cell {elbal_ma elbal_mb elbal_mbld} {
    set cascode_half [expr {max($cascode_half, [lindex [half $cell] 1])}]
}
set cascode_y [expr {$steer_top + 9.5 + $cascode_half}]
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

# Lead the top plates (in) up both sides
proc in_leads {} {
    global cin_y cin_half cascode_y
    set plate_top [expr {$cin_y + $cin_half}]
    foreach side {-1 1} {
        set x [ax [expr {$side * 75}]]
        rect m6 [expr {$x - 1}] [expr {$plate_top - 4}] [expr {$x + 1}] [expr {$cascode_y + 2.3}]
    }
}

# Driver outputs to the steering inputs, each on its own Metal3 track, and byp in from the left edge
proc bypass_wiring {pins} {
    foreach {output input} {byp_off byp_off byp_on byp_on} {
        lassign [dict get $pins $output] x top
        lassign [dict get $::steer_inputs $input] end y
        rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] $top
        rect via3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        rect m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$end + 0.5}] [expr {$y + 0.5}]
    }
    lassign [dict get $pins byp] x y
    rect m3 [expr {$::bias_x - 8.18}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.3}]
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
in_leads
cg_group
cs_group
cascode_group
feedback_group
steer_group
set drv_pins [drv_group [ax -98] [expr {$steer_y + 32}] [expr {$band_y + 47}] [ax -71]]
bypass_wiring $drv_pins
substrate_ring

# Label the ports
set out_bus [expr {$cascode_y + $cascode_half + 2.7}]
port_label in m6 [ax -2] [expr {$cin_y - 2}] [ax 2] [expr {$cin_y + 2}]
port_label outp m3 [ax -30] [expr {$out_bus - 0.6}] [ax -28] [expr {$out_bus + 0.6}]
port_label outn m3 [ax 28] [expr {$out_bus - 0.6}] [ax 30] [expr {$out_bus + 0.6}]
port_label iref m3 [expr {$bias_x + 9.5}] [expr {$stub_top + 2}] [expr {$bias_x + 10.5}] [expr {$stub_top + 3}]
port_label vdd m3 [ax 100] $rail_y [ax 102] [expr {$rail_y + 4}]
set byp_y [lindex [dict get $drv_pins byp] 1]
port_label byp m3 [expr {$bias_x - 8}] [expr {$byp_y - 0.3}] [expr {$bias_x - 7}] [expr {$byp_y + 0.3}]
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
