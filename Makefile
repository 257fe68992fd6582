# Elbal build

SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := tran sparam noise balance p1db stab pad
BYPASS_BENCHES := step noise balance p1db modeswitch
CROSSINGS := ss_cold_hi ff_hot_lo ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot sf fs
CROSSING_BENCHES := dcop sparam noise balance tran
# make run SIM_ARGS=--schematic runs every corner on the schematic
SIM_ARGS := --corner tt
VENV := build/venv
PYTHON := $(VENV)/bin/python3
PYTHON_STAMP := $(VENV)/packages.stamp

.PHONY: all run test notes crossings touchstone records plots clean
all: netlist layout model pad

include mk/netlist.mk
include mk/layout.mk
include mk/model.mk
include mk/pad.mk

# Install the pinned Python packages into a virtual environment under build/.
# A distribution's own python3 refuses pip (externally managed), so nothing goes into it.
$(VENV)/pyvenv.cfg:
	@echo "python: virtual environment in $(VENV)"
	@python3 -m venv $(VENV)

$(PYTHON_STAMP): requirements.txt $(VENV)/pyvenv.cfg
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $<
	@touch $@

# Plotting packages, which the tests of doc/plots.py need too
PLOT_STAMP := $(VENV)/plot-packages.stamp
$(PLOT_STAMP): doc/requirements.txt $(PYTHON_STAMP)
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $<
	@touch $@

# Benches at the typical corner, then one table of their rows
run: $(PYTHON_STAMP) netlist layout pad
	@rm -rf build/signoff/elbal.sim.* build/signoff/elbal_bypass.sim.*
	@for bench in $(BENCHES); do \
	  echo "bench $$bench"; \
	  signoff sim signoff/elbal.toml $$bench $(SIM_ARGS) || exit 1; \
	done
	@for bench in $(BYPASS_BENCHES); do \
	  echo "bench $$bench, bypass"; \
	  signoff sim signoff/elbal_bypass.toml $$bench $(SIM_ARGS) || exit 1; \
	done
	@echo; awk 'FNR <= 2 && NR > 2 { next } { print }' build/signoff/elbal.sim.*/spec/table.md
	@echo; awk 'FNR <= 2 && NR > 2 { next } { print }' build/signoff/elbal_bypass.sim.*/spec/table.md

# Measurement tests, then the sign-off of every configuration
test: $(PYTHON_STAMP) $(PLOT_STAMP) netlist layout pad model
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -qE '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# Operating point and noise shares for the design notes
notes: $(PYTHON_STAMP) netlist
	@for corner in tt slow_hot slow_cold fast_cold; do \
	  signoff sim signoff/elbal.toml dcop --corner $$corner --schematic || exit 1; \
	done
	@for corner in tt slow_hot; do \
	  signoff sim signoff/elbal.toml noise_devices --corner $$corner --schematic || exit 1; \
	done

# Shortest benches at the crossings of the ranges, on the schematic, outside CI
crossings: $(PYTHON_STAMP) netlist
	@rm -f build/crossings.txt
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim signoff/crossings/elbal_crossings.toml $$bench --corner $$corner --schematic --samples 0 \
	      | tee -a build/crossings.txt || exit 1; \
	  done; \
	done
	@echo "crossings: results in build/crossings.txt"

# Three-port Touchstone files of the extracted core at every corner, outside CI
TOUCHSTONE_CORNERS := tt slow_hot slow_cold fast_cold
touchstone: $(PYTHON_STAMP) netlist layout
	@rm -f build/touchstone/elbal_*.s3p
	@for corner in $(TOUCHSTONE_CORNERS); do \
	  signoff sim signoff/elbal.toml touchstone --corner $$corner || exit 1; \
	done
	@ls -l $(TOUCHSTONE_CORNERS:%=build/touchstone/elbal_%.s3p)

# Two-tone IIP3 and IIP2 of the model at every corner and of the extracted core, outside CI
records: $(PYTHON_STAMP) netlist layout model
	$(PYTHON) -m model.records

# Datasheet plots from the last sign-off run (make test first)
plots: $(PYTHON_STAMP) $(PLOT_STAMP)
	$(PYTHON) doc/plots.py

clean:
	rm -rf build spec
