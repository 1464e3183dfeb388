# ==========================================================================
# Makefile    Stillo build, simulation and sign-off targets
# ==========================================================================
BENCH  ?= convert
CORNER ?= tt

.PHONY: rtl sim test signoff

rtl: build/rtl/sar_ctrl.vvp

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sar_ctrl_cosim -o $@ $^

# The post script's own lines (each code and its path) follow the figures.
sim: rtl
	signoff sim signoff/stillo.toml $(BENCH) --corner $(CORNER)
	@cat build/signoff/stillo.sim.$(BENCH)/spec/$(BENCH)/$(CORNER)/post.log 2>/dev/null || true

test: rtl
	python3 -m pytest -q tests
	signoff run signoff/stillo.toml

signoff: rtl
	signoff run signoff/stillo.toml

.PHONY: layout
layout:
	$(or $(PYTHON_EXE),python3) scripts/layout_comparator.py
