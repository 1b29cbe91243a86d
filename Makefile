SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGURATIONS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl generated test unit controller layout layout-rules picture hamming signoff crossings equal-supplies top-faults screen-power-draw clean

all: rtl
	$(SIGNOFF) sim signoff/mooring_id.toml top --corner tt --at vddd=1.2 --samples 2 | tee build/top.log
	$(PYTHON) -m readout.summary build/signoff/mooring_id.sim.top/spec/top

rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: rtl/controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s controller -o $@ $<

generated:
	$(PYTHON) benches/top.py
	$(PYTHON) benches/typical_corner.py

test: unit controller layout-rules signoff

unit:
	$(PYTHON) -m pytest -q tests

controller: build/rtl/controller_smoke
	vvp -n build/rtl/controller_smoke

build/rtl/controller_smoke: rtl/controller.sv tests/cases/controller_smoke_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# core4 layout
layout: build/gds/core4.gds

build/gds/core4.gds: layout/core4.py
	mkdir -p build/gds
	$(KLAYOUT) layout/core4.py $@

# LU.b and the spacing beside wide metal, measured on the built core
layout-rules: build/gds/core4.gds
	$(PYTHON) layout/kit_rules.py build/gds/core4.gds --cell core4

picture: build/gds/core4.gds
	$(KLAYOUT) layout/core4.py build/gds/core4.gds doc/core4_layout.png

# 128 model dies from typical slice parameters, and their histogram for the datasheet
hamming:
	$(SIGNOFF) sim signoff/mooring_id.toml model_hd --corner tt --out build/model_hd
	cp build/model_hd/spec/model_hd/tt/hamming.png doc/hamming.png

# The configurations run side by side, and each log is printed whole once all have ended.
signoff: rtl layout
	@mkdir -p build; pids=""; \
	for config in $(CONFIGURATIONS); do \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGURATIONS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# The table is written even when a row misses, and the target then fails.
CROSSING_BENCHES := slice_decide latch_offset delay_taps bias_op margin_in_place
CROSSING_CORNERS := ss_cold_high,ff_hot_low,ss_hot_low,ff_cold_high,ff_hot_passives_wcs,ss_cold_passives_bcs,ss_cold_equal,ff_hot_equal
CROSSING_COMMAND := $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 2 --out build/crossings

crossings:
	mkdir -p build
	status=0; $(CROSSING_COMMAND) | tee build/crossings.log || status=$$?; \
	$(PYTHON) benches/crossings.py build/crossings.log build/crossings/spec/values.csv "$(CROSSING_COMMAND)" > doc/crossings.md; \
	exit $$status

# The whole circuit at the equal-supply ends that the corners leave out, outside CI, with the draws of the top rows.
# The table is written even when a run fails, and the target then fails.
EQUAL_LOW_COMMAND := $(SIGNOFF) sim signoff/mooring_id.toml top --corner ss_cold --at vddd=1.08 --samples 2 -j 2 --out build/equal_supplies_low
EQUAL_HIGH_COMMAND := $(SIGNOFF) sim signoff/mooring_id.toml top --corner ff_hot --at vddd=1.32 --samples 2 -j 2 --out build/equal_supplies_high

equal-supplies: rtl
	mkdir -p build
	status=0; \
	$(EQUAL_LOW_COMMAND) > build/equal_supplies_low.log 2>&1 & low=$$!; \
	$(EQUAL_HIGH_COMMAND) > build/equal_supplies_high.log 2>&1 || status=1; \
	wait $$low || status=1; \
	$(PYTHON) benches/equal_supplies.py build/equal_supplies_low build/equal_supplies_high "$(EQUAL_LOW_COMMAND)" "$(EQUAL_HIGH_COMMAND)" > doc/equal_supplies.md || status=1; \
	exit $$status

# An abort and restart of the whole circuit beside the undisturbed screen of the same draws, outside CI. The table is
# written even when a run fails, and the target then fails.
RESTART_COMMAND := $(SIGNOFF) sim benches/top_faults.toml top top_restart --corner tt --samples 2 -j 4 --out build/top_faults

top-faults: rtl
	mkdir -p build
	status=0; $(RESTART_COMMAND) > build/top_faults.log 2>&1 || status=1; \
	$(PYTHON) benches/top_faults.py build/top_faults "$(RESTART_COMMAND)" > doc/top_faults.md || status=1; \
	exit $$status

# The whole circuit at tt on the two dies of seed 34, outside CI. On the latch whose tail opened with the slice clock
# its second die drew 20.08 uW, so the seed is kept as a case of the screen power. A netlist edit draws other dies
# from the same seed.
SCREEN_POWER_COMMAND := $(SIGNOFF) sim signoff/mooring_id.toml top --corner tt --seed 34 --samples 2 -j 2 --out build/screen_power_draw

screen-power-draw: rtl
	mkdir -p build
	$(SCREEN_POWER_COMMAND) | tee build/screen_power_draw.log

clean:
	rm -rf build
