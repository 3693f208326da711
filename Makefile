# -----------------------------------------------------------------------------
# Makefile: set-up, closed-loop run and tests of Hawq
# -----------------------------------------------------------------------------

PYTHON   ?= python3
VENV     := .venv
PACKAGES := numpy scipy cocotb pytest matplotlib
CONFIG   := signoff/hawq.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: run quadrants crossing-blocks inject tuning phase-noise test pytest signoff osc pending cputime spread clean

# Python environment
$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet $(PACKAGES)
	touch $@

# Closed loop at tt and its lock transient
# signoff sim exits non-zero while a row of the bench is not measured yet
# (model_agreement, on the pending list), so its verdict is left to `make
# test`; the plot fails unless the run wrote its lock transient.
run: $(VENV)/ready
	-signoff sim $(CONFIG) loop --corner tt
	python3 benches/plot_lock.py build/signoff/hawq.sim.loop/spec/loop/tt doc/plots/lock_tt.png

# Runs at tt that take the models and netlist of `make run`
# $(call from_run_tt,NAME,COMMAND) runs COMMAND in build/NAME and keeps its log.
RUN_TT := build/signoff/hawq.sim.loop/spec/loop/tt
define from_run_tt
	test -f $(RUN_TT)/header.spice || $(MAKE) --no-print-directory run
	mkdir -p build/$(1)
	SIGNOFF_DIR=$(CURDIR)/build/$(1) SIGNOFF_CORNER=tt SIGNOFF_VDD=0.70 \
	SIGNOFF_HEADER=$(CURDIR)/$(RUN_TT)/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(RUN_TT)/cells.spice \
	SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/hawq.sim.loop/spice \
	$(2) > build/$(1)/$(1).log 2>&1; status=$$?; cat build/$(1)/$(1).log; exit $$status
endef

# Reference path, divider, detector and buffer at the four crossings
crossing-blocks: $(VENV)/ready
	mkdir -p build
	status=0; \
	for corner in ss ff; do \
	  for name in refpulse_crossings blocks_crossing; do \
	    signoff sim $(CONFIG) $$name --corner $$corner --out build/$${name}_$$corner \
	      > build/$${name}_$$corner.log 2>&1 || status=1; \
	    cat build/$${name}_$$corner.log; \
	  done; \
	done; \
	exit $$status

# Lock in each quadrant in turn
quadrants: $(VENV)/ready
	$(call from_run_tt,quadrants,python3 benches/loop.py --quadrants)

# Injection strength and lock range of the main ring, and its correction curve
inject: $(VENV)/ready
	$(call from_run_tt,inject,python3 benches/inject.py)
	python3 benches/plot_inject.py build/inject/inject_curve.csv doc/plots/inject_tt.png

# Tuning curves of every corner, from the osc runs of the last `make test`
tuning: $(VENV)/ready
	python3 benches/plot_tuning.py build/signoff/hawq doc/plots/tuning.png

# Phase noise by source at tt, from the model run of the last `make test`
phase-noise: $(VENV)/ready
	python3 benches/plot_phase_noise.py build/signoff/hawq/spec/model/tt/phase_noise.csv doc/plots/phase_noise_tt.png

osc: $(VENV)/ready
	signoff sim $(CONFIG) osc --corner tt

# What CI runs
# The pending list, CPU times and the ring's spread against tt are printed
# whatever the verdict, then the verdict decides the exit status.
test: pytest
	status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending cputime spread; exit $$status

pytest: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(VENV)/ready
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

cputime: $(VENV)/ready
	python3 benches/cputime.py build/signoff/hawq

spread: $(VENV)/ready
	python3 benches/osc_spread.py build/signoff/hawq

clean:
	rm -rf build
