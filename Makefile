# ==========================================================================
# Makefile    Stillo build, simulation and sign-off targets
# ==========================================================================
BENCH  ?= convert
CORNER ?= tt

PYTHON ?= python3
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: rtl sim test signoff

# Python packages, installed once for each change of the pinned list
build/python.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

rtl: build/rtl/sar_ctrl.vvp

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sar_ctrl_cosim -o $@ $^

# The post script's own lines (each code and its path) follow the figures.
sim: rtl layout build/python.stamp
	signoff sim signoff/stillo.toml $(BENCH) --corner $(CORNER)
	@cat build/signoff/stillo.sim.$(BENCH)/spec/$(BENCH)/$(CORNER)/post.log 2>/dev/null || true

# Every configuration is run even when one fails, and any failure fails the target.
test: rtl layout build/python.stamp
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

signoff: rtl layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

.PHONY: layout
layout:
	$(or $(PYTHON_EXE),python3) scripts/layout_comparator.py
	$(or $(PYTHON_EXE),python3) scripts/layout_bias.py
	$(or $(PYTHON_EXE),python3) scripts/layout_sample_switch.py

# Model bench at one corner: block runs, model runs and the transistor ramp
.PHONY: model
model: rtl layout build/python.stamp
	signoff sim signoff/stillo.toml model --corner $(CORNER)

# Block benches at the crossing corners, outside CI
.PHONY: crossings
crossings: rtl layout build/python.stamp
	$(PYTHON) crossings/run.py

# Stock OpenROAD flow of the controller into build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# Datasheet figures and characteristics table from the last sign-off run
.PHONY: datasheet
datasheet: build/python.stamp
	$(PYTHON) scripts/plots.py build/signoff/stillo

# Window edges on five mismatch samples at tt, outside CI; each sample's
# codes and paths follow the figures.
.PHONY: edges-mismatch
edges-mismatch: rtl layout build/python.stamp
	signoff sim mismatch/stillo_mismatch.toml edges_mismatch --corner tt --samples 5 -j 2 \
	    --out build/edges_mismatch
	@for log in build/edges_mismatch/spec/edges_mismatch/*/post.log; do \
	    echo "== $$log"; cat $$log; done
