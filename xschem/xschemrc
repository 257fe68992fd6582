# Elbal xschem setup

# Load the IHP kit
# Force the PDK name because the kit rc sources its DRC and menu scripts through $env(PDK).
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Netlist leaves as real subcircuits
set top_is_subckt 1
set spiceprefix 1
set netlist_dir [file normalize [file join [file dirname [info script]] .. build netlist]]
