# Input pad and ESD diodes

.PHONY: pad
pad: $(NETLIST_DIR)/elbal_pad.spice build/gds/elbal_pad.gds

$(NETLIST_DIR)/elbal_pad.spice: xschem/elbal_pad.sch

# Magic writes dfpad only over the opening, so dfpad.py widens it to the pad's TopMetal2.
build/gds/elbal_pad.gds: layout/elbal_pad.tcl layout/procs.tcl layout/dfpad.py
	@echo "layout elbal_pad"
	@mkdir -p build/layout build/gds
	@PDK_ROOT=$(PDK_ROOT) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/elbal_pad.tcl \
	  < /dev/null > build/layout/elbal_pad.log 2>&1
	@grep -q '^elbal_pad: wrote build/gds/elbal_pad_magic.gds' build/layout/elbal_pad.log || \
	  { tail -n 20 build/layout/elbal_pad.log; echo "layout/elbal_pad.tcl failed, see build/layout/elbal_pad.log" >&2; exit 1; }
	$(PYTHON_EXE) layout/dfpad.py build/gds/elbal_pad_magic.gds $@
