# Drawn cells

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout
layout: build/gds/elbal.gds build/lef/elbal.lef

# The core's top script and every file it sources
LAYOUT_SCRIPTS := layout/elbal.tcl layout/procs.tcl layout/elbal_bias.tcl layout/elbal_cg.tcl \
  layout/elbal_cs.tcl layout/elbal_casc.tcl layout/elbal_fb.tcl layout/elbal_steer.tcl layout/elbal_drv.tcl
build/gds/elbal.gds: $(LAYOUT_SCRIPTS) $(NETLIST_DIR)/elbal.spice

# Draw a cell with its script, then add the layers that Magic leaves out (magic_layers.py).
# Magic reads stdin after a failing script, hence /dev/null and the check for its closing message.
build/gds/%.gds: layout/%.tcl layout/magic_layers.py
	@echo "layout $*"
	@mkdir -p build/layout build/gds
	@PDK_ROOT=$(PDK_ROOT) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
	  < /dev/null > build/layout/$*.log 2>&1
	@grep -q '^$*: wrote build/gds/$*_magic.gds' build/layout/$*.log || \
	  { tail -n 20 build/layout/$*.log; echo "layout/$*.tcl failed, see build/layout/$*.log" >&2; exit 1; }
	$(PYTHON_EXE) layout/magic_layers.py build/gds/$*_magic.gds $@

# Write the core's abstract from the views that its layout run saved
# A run without the closing message removes its LEF, so that make never trusts a half-written one.
build/lef/elbal.lef: build/gds/elbal.gds layout/elbal_lef.tcl
	@echo "lef elbal"
	@mkdir -p build/lef
	@PDK_ROOT=$(PDK_ROOT) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/elbal_lef.tcl \
	  < /dev/null > build/lef/elbal.log 2>&1; \
	grep -q '^elbal: wrote build/lef/elbal.lef' build/lef/elbal.log || \
	  { rm -f $@; tail -n 20 build/lef/elbal.log; echo "layout/elbal_lef.tcl failed, see build/lef/elbal.log" >&2; exit 1; }

# Picture of the drawn core for the README
KLAYOUT ?= klayout
.PHONY: layout-png
layout-png: build/gds/elbal.gds doc/layout_png.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r doc/layout_png.py \
	  -rd gds=build/gds/elbal.gds -rd png=doc/elbal_layout.png
