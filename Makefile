# Elbal build

SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := tran sparam noise balance p1db stab

.PHONY: all run test notes plots clean
all: netlist

include mk/netlist.mk

# Benches at the typical corner, then the results table
run: netlist
	@for bench in $(BENCHES); do \
	  echo "bench $$bench"; \
	  signoff sim signoff/elbal.toml $$bench --corner tt || exit 1; \
	done
	@cat build/signoff/elbal.sim.*/spec/table.md

# Measurement tests, then the sign-off of every configuration
test: netlist
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -qE '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# Operating point and noise shares for the design notes
notes: netlist
	@for corner in tt slow_hot slow_cold fast_cold; do \
	  signoff sim signoff/elbal.toml dcop --corner $$corner || exit 1; \
	done
	@for corner in tt slow_hot; do \
	  signoff sim signoff/elbal.toml noise_devices --corner $$corner || exit 1; \
	done

# Datasheet plots from the last sign-off run (make test first)
plots:
	python3 doc/plots.py

clean:
	rm -rf build spec
