# Drawn core

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout
layout: build/gds/elbal.gds

# The top script and every file it sources
LAYOUT_SCRIPTS := layout/elbal.tcl layout/procs.tcl layout/elbal_bias.tcl layout/elbal_cg.tcl \
  layout/elbal_cs.tcl layout/elbal_casc.tcl layout/elbal_fb.tcl

# Magic writes rppd without EXTBlock (111/0), so extblock.py adds it to the GDS.
# Magic reads stdin after a failing script, hence /dev/null and the check for its closing message.
build/gds/elbal.gds: $(LAYOUT_SCRIPTS) layout/extblock.py $(NETLIST_DIR)/elbal.spice
	@echo "layout elbal"
	@mkdir -p build/layout build/gds
	@PDK_ROOT=$(PDK_ROOT) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/elbal.tcl \
	  < /dev/null > build/layout/elbal.log 2>&1
	@grep -q '^elbal: wrote build/gds/elbal_magic.gds' build/layout/elbal.log || \
	  { tail -n 20 build/layout/elbal.log; echo "layout/elbal.tcl failed, see build/layout/elbal.log" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/gds/elbal_magic.gds $@

# Picture of the drawn core for the README
KLAYOUT ?= klayout
.PHONY: layout-png
layout-png: build/gds/elbal.gds doc/layout_png.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r doc/layout_png.py \
	  -rd gds=build/gds/elbal.gds -rd png=doc/elbal_layout.png
