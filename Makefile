# annulus build, test and sign-off

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
ANNULUS := $(VENV)/bin/annulus
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# Netlist the top schematic as a subcircuit; keep undo in memory so that parallel runs do not collide
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIGS := prims flash5

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup layouts netlists build xor test tests signoff signoffs pending flash5 check clean

all: build

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@echo "setup: project virtual environment in $(VENV)"
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e ".[test]"
	mkdir -p $(HOME)/.xschem
	touch $@

layouts: setup
	@echo "build: layouts"
	$(ANNULUS) prim hbt-pair --nx 2 --ring ptap -o build/hbtpair.gds
	$(PY) -m annulus.cells flash5_preamp -o build/gds

netlists: setup
	@echo "build: schematic netlists"
	mkdir -p build/netlist
	$(XSCHEM) -o build/netlist -N flash5_preamp.spice xschem/flash5_preamp.sch

build: layouts netlists

xor: setup
	@echo "check: XOR of the device primitives against the SG13_dev PCells"
	$(PY) -m annulus.checks.xor --report build/xor/report.json --pending signoff/pending

test: build
	$(MAKE) --no-print-directory tests

tests: setup
	@echo "test: pytest"
	$(PY) -m pytest -q

signoff: build
	$(MAKE) --no-print-directory signoffs

# Run every configuration whole, print its wall time, and fail at the end if one failed
signoffs:
	@failed=""; \
	for name in $(CONFIGS); do \
	  echo "signoff: $$name"; start=$$(date +%s); \
	  signoff run signoff/$$name.toml || failed="$$failed $$name"; \
	  echo "signoff: $$name took $$(( $$(date +%s) - start )) s wall time"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff: failed:$$failed"; exit 1; fi

pending:
	@echo "pending: open items in signoff/pending"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

flash5: build
	signoff run signoff/flash5.toml

check: setup
	@status=0; \
	$(MAKE) --no-print-directory build || status=1; \
	$(MAKE) --no-print-directory xor || status=1; \
	$(MAKE) --no-print-directory tests || status=1; \
	$(MAKE) --no-print-directory signoffs || status=1; \
	$(MAKE) --no-print-directory pending; \
	if [ $$status -ne 0 ]; then echo "check: FAILED"; exit 1; fi; echo "check: passed"

clean:
	rm -rf build
