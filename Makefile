# annulus build, test and sign-off

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
ANNULUS := $(VENV)/bin/annulus
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# Netlist the top schematic as a subcircuit; keep undo in memory so that parallel runs do not collide
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH {:$(CURDIR)/xschem}; set_paths'
CONFIGS := prims flash5

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup layouts netlists build xor rings shields test tests signoff signoffs pending flash5 check clean study study-nine study-crossings study-halved study-shares study-path study-drift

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
	$(ANNULUS) prim cmim-array --units 4x4 --centroid --dummies 1 -o build/cmimarray.gds
	$(ANNULUS) prim rppd-ladder --taps 32 --shield m2 -o build/rppdladder.gds
	$(PY) -m annulus.cells flash5_preamp flash5_dff flash5_latch flash5_trimreg flash5_slice flash5_ladder -o build/gds

netlists: setup
	@echo "build: schematic netlists"
	mkdir -p build/netlist
	$(XSCHEM) -o build/netlist -N flash5_preamp.spice xschem/flash5_preamp.sch
	$(XSCHEM) -o build/netlist -N flash5_slice.spice xschem/flash5_slice.sch
	$(XSCHEM) -o build/netlist -N flash5_trimreg.spice xschem/flash5_trimreg.sch
	$(XSCHEM) -o build/netlist -N flash5_dff.spice xschem/flash5_dff.sch
	$(XSCHEM) -o build/netlist -N flash5_latch.spice xschem/flash5_latch.sch
	$(XSCHEM) -o build/netlist -N flash5_decision.spice xschem/flash5_decision.sch
	$(XSCHEM) -o build/netlist -N flash5_ladder.spice xschem/flash5_ladder.sch

build: layouts netlists

xor: setup
	@echo "check: XOR of the device primitives against the SG13_dev PCells"
	$(PY) -m annulus.checks.xor --report build/xor/report.json --pending signoff/pending

rings: setup
	@echo "check: guard rings of the built cells"
	$(PY) -m annulus.checks.rings build/hbtpair.gds --report build/rings/hbtpair.json
	for cell in flash5_preamp flash5_dff flash5_latch flash5_trimreg flash5_slice; do \
	  $(PY) -m annulus.checks.rings build/gds/$$cell.gds --report build/rings/$$cell.json || exit 1; \
	done

shields: setup
	@echo "check: shields under the ladder tap routes"
	$(PY) -m annulus.checks.shields build/rppdladder.gds --nets 'TAP*' --expect 31 --route m3 --shield m2 \
	  --ground VSS --report build/shields/rppdladder.json
	$(PY) -m annulus.checks.shields build/gds/flash5_ladder.gds --nets 'TAP*' --expect 31 --route m3 --shield m2 \
	  --ground VSS --devices m1,tm1 --report build/shields/flash5_ladder.json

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
	$(MAKE) --no-print-directory rings || status=1; \
	$(MAKE) --no-print-directory shields || status=1; \
	$(MAKE) --no-print-directory tests || status=1; \
	$(MAKE) --no-print-directory signoffs || status=1; \
	$(MAKE) --no-print-directory pending; \
	if [ $$status -ne 0 ]; then echo "check: FAILED"; exit 1; fi; echo "check: passed"

clean:
	rm -rf build

# Slice study on the schematic, outside CI
STUDY := build/study
CORNERS := tt ss ff

study: study-nine study-crossings study-halved study-shares study-path study-drift

study-nine: netlists
	@echo "study: decision and offset at the nine points"
	mkdir -p $(STUDY)
	for corner in $(CORNERS); do \
	  signoff sim signoff/flash5.toml decision --schematic --corner $$corner --at temp=-40,27,125; \
	  signoff sim signoff/flash5.toml offset --schematic --corner $$corner --at temp=-40,27,125; \
	done | tee $(STUDY)/nine.txt

# Run the crossings with VDD and VDDA both at their minimum, then with the two supplies opposed
study-crossings: netlists
	@echo "study: decision at ss, -40 C and ff, 125 C with both supplies at minimum and opposed"
	mkdir -p $(STUDY)
	{ signoff sim signoff/flash5.toml decision --schematic --corner ss --at temp=-40; \
	  signoff sim signoff/flash5.toml decision --schematic --corner ff --at temp=125 --at vdd=1.08 --at vdda=1.57; \
	  for corner in "ss --at temp=-40" "ff --at temp=125"; do \
	    signoff sim signoff/flash5.toml decision --schematic --corner $$corner --at vdd=1.08 --at vdda=1.73; \
	    signoff sim signoff/flash5.toml decision --schematic --corner $$corner --at vdd=1.32 --at vdda=1.57; \
	  done; \
	} | tee $(STUDY)/crossings.txt

# Patch a copy of the sources as the tail_mirror_halved fault does, and time its decisions
study-halved:
	@echo "study: decision with the tail mirror halved at the nine points"
	rm -rf $(STUDY)/halved && mkdir -p $(STUDY)/halved
	git ls-files -co --exclude-standard | tar -cf - -T - | tar -xf - -C $(STUDY)/halved
	cd $(STUDY)/halved && patch -p1 -s < tests/faults/tail_mirror_halved.patch && mkdir -p build/netlist && \
	  $(XSCHEM) -o build/netlist -N flash5_slice.spice xschem/flash5_slice.sch && \
	  for corner in $(CORNERS); do \
	    signoff sim signoff/flash5.toml decision --schematic --corner $$corner --at temp=-40,27,125; \
	  done | tee ../halved.txt

study-shares: netlists
	@echo "study: offset shares by device class"
	for temp in 27 125; do \
	  $(PY) benches/shares.py --temp $$temp --report $(STUDY)/shares_$$temp.json; \
	done | tee $(STUDY)/shares.txt

# Decision-path candidates of benches/study on the decision bench: each at ss, -40 C and ss, 125 C on its
# schematic and its lumped wiring, the current at ff, 125 C, and the decision path's offset over 20 samples
CANDIDATES := drawn a b c d
CANDIDATE_RUNS := build/study/path
study-path:
	@echo "study: decision-path candidates on the decision bench"
	mkdir -p $(CANDIDATE_RUNS)
	for name in $(CANDIDATES); do \
	  signoff sim signoff/decision_path.toml decision -D candidate=$$name --corner ss --at temp=-40,125 --samples 0 --out $(CANDIDATE_RUNS)/$$name/ss; \
	  signoff sim signoff/decision_path.toml decision -D candidate=$$name --corner ff --at temp=125 --samples 0 --out $(CANDIDATE_RUNS)/$$name/ff; \
	  if [ -f benches/study/slice_$${name}_wired.spice ]; then \
	    signoff sim signoff/decision_path.toml decision -D candidate=$${name}_wired --corner ss --at temp=-40,125 --samples 0 --out $(CANDIDATE_RUNS)/$$name/wired; \
	  fi; \
	  if [ -f benches/study/slice_$${name}_path.spice ]; then \
	    signoff sim signoff/decision_path.toml decision -D candidate=$${name}_path --corner tt --at temp=27,125 --at trim_search=0 --samples 20 --out $(CANDIDATE_RUNS)/$$name/offset; \
	  fi; \
	done | tee $(CANDIDATE_RUNS)/candidates.txt

# Search the trim code at 27 C and hold it at -40 C and 125 C on the same 20 samples
study-drift: netlists
	@echo "study: trim code drift over temperature"
	$(PY) benches/code_drift.py --samples 20 --jobs 4 --folder build/study/code_drift --report build/study/code_drift.json | tee build/study/code_drift.txt
