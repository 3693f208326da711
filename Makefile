# -----------------------------------------------------------------------------
# Makefile: set-up, closed-loop run and tests of Hawq
# -----------------------------------------------------------------------------

PYTHON   ?= python3
VENV     := .venv
PACKAGES := numpy scipy cocotb pytest matplotlib
CONFIG   := signoff/hawq.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: run test pytest signoff osc pending cputime clean

# Python environment
$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet $(PACKAGES)
	touch $@

# Closed loop at tt and its lock transient
run: $(VENV)/ready
	signoff sim $(CONFIG) loop --corner tt
	python3 benches/plot_lock.py build/signoff/hawq.sim.loop/spec/loop/tt doc/plots/lock_tt.png

osc: $(VENV)/ready
	signoff sim $(CONFIG) osc --corner tt

# What CI runs
# The pending list and CPU times are printed whatever the verdict, then the
# verdict decides the exit status.
test: pytest
	status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending cputime; exit $$status

pytest: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(VENV)/ready
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

cputime: $(VENV)/ready
	python3 benches/cputime.py build/signoff/hawq

clean:
	rm -rf build
