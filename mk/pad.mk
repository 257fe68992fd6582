# Input pad and ESD diodes

.PHONY: pad
pad: $(NETLIST_DIR)/elbal_pad.spice build/gds/elbal_pad.gds

$(NETLIST_DIR)/elbal_pad.spice: xschem/elbal_pad.sch
build/gds/elbal_pad.gds: layout/procs.tcl
