# Leaf netlists

LEAVES := elbal_cg elbal_cs elbal_fb elbal_casc elbal_bias

NETLIST_DIR := build/netlist
LEAF_NETLISTS := $(LEAVES:%=$(NETLIST_DIR)/%.spice)
PDK_ROOT ?= /opt/pdk
XSCHEM ?= xschem
XSCHEM_HOME := build/xschem-home
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: netlist
netlist: $(LEAF_NETLISTS)

# Give every run its own HOME with a .xschem folder. Without that folder some
# runs exit 1 with no netlist, and parallel runs share ~/.xschem/recent_files.
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/xschemrc
	@echo "netlist $*"
	@mkdir -p $(@D) $(XSCHEM_HOME)/$*/.xschem
	@rm -f $@
	HOME=$(abspath $(XSCHEM_HOME)/$*) PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 \
	  $(XSCHEM) $(XSCHEM_FLAGS) -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $* line" >&2; rm -f $@; exit 1; }
