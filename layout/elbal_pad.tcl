# Elbal input pad and ESD diodes

# Load the shared drawing procedures
source [file join [file dirname [file normalize [info script]]] procs.tcl]

file mkdir build/layout build/gds
cd build/layout

# Start from empty cells, since load would read the last run's views
foreach view [glob -nocomplain elbal_pad*.mag] {
    file delete $view
}
units microns
drc off

# Pad size (passivation opening and TopMetal2 around it, Pas.c)
set opening 80
set pad_half [expr {$opening / 2.0 + 2.1}]

# Diode size, as the kit's I/O diode cells
set diode_size {w 27.78 l 1.26}

# Keep the diodes 11.2 um from the opening (Pad.d1R) and 4 um apart for the via stack
set row_y -55.0
set block_x 16.71

# Generate one device of each kind
# The generator overlaps the devices when ny is 2, so each pair is two instances of one device.
device dantenna elbal_pad_dn $diode_size
device dpantenna elbal_pad_dp $diode_size

load elbal_pad -silent
box values 0 0 0 0

# Place each pair with the rings of its two devices on one shared row
set ring_pitch 1.98
foreach {cell x} [list elbal_pad_dn [expr {-$block_x}] elbal_pad_dp $block_x] {
    foreach side {-1 1} {
        place $cell ${cell}_[expr {$side < 0 ? 0 : 1}] $x [expr {$row_y + $side * $ring_pitch / 2}]
    }
}

# Widen the Metal1 on every diode contact (M1.c1) and put Via1 and a Metal2 strip over it
foreach x [list [expr {-$block_x}] $block_x] {
    foreach side {-1 1} {
        set y [expr {$row_y + $side * $ring_pitch / 2}]
        rect m1 [expr {$x - 13.87}] [expr {$y - 0.61}] [expr {$x + 13.87}] [expr {$y + 0.61}]
        rect via1 [expr {$x - 13.6}] [expr {$y - 0.35}] [expr {$x + 13.6}] [expr {$y + 0.35}]
    }
}
foreach side {-1 1} {
    set y [expr {$row_y + $side * $ring_pitch / 2}]
    rect m2 [expr {-$block_x - 13.87}] [expr {$y - 0.5}] [expr {$block_x + 13.87}] [expr {$y + 0.5}]
}
rect m2 -1 [expr {$row_y - 1.49}] 1 [expr {$row_y + 1.49}]

# Stack from Metal2 up to TopMetal2 between the two pairs
rect m3 -0.7 [expr {$row_y - 0.7}] 0.7 [expr {$row_y + 0.7}]
rect m4 -0.7 [expr {$row_y - 0.7}] 0.7 [expr {$row_y + 0.7}]
foreach level {2 3 4} {
    rect via$level -0.5 [expr {$row_y - 0.5}] 0.5 [expr {$row_y + 0.5}]
}
rect m5 -0.8 [expr {$row_y - 0.8}] 0.8 [expr {$row_y + 0.8}]
rect via5 -0.6 [expr {$row_y - 0.6}] 0.6 [expr {$row_y + 0.6}]
rect m6 -1.5 [expr {$row_y - 1.5}] 1.5 [expr {$row_y + 1.5}]
rect via6 -0.95 [expr {$row_y - 0.95}] 0.95 [expr {$row_y + 0.95}]

# Draw the pad and its TopMetal2 tab down to the stack
# TopVia2 must stay out from under the opening (Pad.kR), so the stack sits beside the pad.
rect m7 -$pad_half -$pad_half $pad_half $pad_half
rect m7 -1.5 [expr {$row_y - 1.5}] 1.5 -$pad_half
set half_opening [expr {$opening / 2.0}]
rect glass -$half_opening -$half_opening $half_opening $half_opening

# Bring each ring out to a Metal1 tab below its outer end
set ring_bottom [expr {$row_y - $ring_pitch / 2 - 1.07}]
set tab_y1 [expr {$ring_bottom - 1.5}]
set tab_y2 [expr {$ring_bottom + 0.16}]
set tab_x1 [expr {$block_x + 12.33}]
set tab_x2 [expr {$block_x + 14.33}]
rect m1 -$tab_x2 $tab_y1 -$tab_x1 $tab_y2
rect m1 $tab_x1 $tab_y1 $tab_x2 $tab_y2

# Label the ports
port_label in m7 -2 -2 2 2
port_label vss m1 -$tab_x2 $tab_y1 -$tab_x1 [expr {$tab_y1 + 1}]
port_label vdd m1 $tab_x1 $tab_y1 $tab_x2 [expr {$tab_y1 + 1}]

# Save and write GDS
select top cell
puts "elbal_pad: outline [box values]"
save elbal_pad
puts "elbal_pad: saved build/layout/elbal_pad.mag"
gds write ../gds/elbal_pad_magic.gds
puts "elbal_pad: wrote build/gds/elbal_pad_magic.gds"
quit -noprompt
