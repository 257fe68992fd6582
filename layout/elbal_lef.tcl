# Elbal core abstract

# Load the views that layout/elbal.tcl saved
file mkdir build/lef
cd build/layout
drc off
load elbal -silent

# List the port labels
# The port command needs a box, which selecting the cell sets.
select top cell
set ports {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    lappend ports [port $index name]
}
if {$ports eq {}} {
    error "elbal: no port labels in build/layout/elbal.mag"
}
puts "elbal: pins $ports"

# Write the abstract
# With -hide, a pin is the metal shape under its label, and the rest of every layer is obstruction.
lef write ../lef/elbal.lef -hide
puts "elbal: wrote build/lef/elbal.lef"
quit -noprompt
