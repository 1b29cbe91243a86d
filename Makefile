SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGURATIONS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl generated test unit controller signoff crossings top-faults clean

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

test: unit controller signoff

unit:
	$(PYTHON) -m pytest -q tests

controller: build/rtl/controller_smoke
	vvp -n build/rtl/controller_smoke

build/rtl/controller_smoke: rtl/controller.sv tests/cases/controller_smoke_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# The configurations run side by side, and each log is printed whole once all have ended.
signoff: rtl
	@mkdir -p build; pids=""; \
	for config in $(CONFIGURATIONS); do \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGURATIONS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# The table is written even when a row misses, and the target then fails.
CROSSING_BENCHES := slice_decide latch_offset delay_taps bias_op margin_in_place
CROSSING_CORNERS := ss_cold_high,ff_hot_low,ss_hot_low,ff_cold_high,ff_hot_passives_wcs,ss_cold_passives_bcs
CROSSING_COMMAND := $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 2 --out build/crossings

crossings:
	mkdir -p build
	status=0; $(CROSSING_COMMAND) | tee build/crossings.log || status=$$?; \
	$(PYTHON) benches/crossings.py build/crossings.log build/crossings/spec/values.csv "$(CROSSING_COMMAND)" > doc/crossings.md; \
	exit $$status

# An abort and restart of the whole circuit beside the undisturbed screen of the same draws, and a screen with
# IREF open, outside CI. The table is written even when a run fails, and the target then fails.
ABORT_COMMAND := $(SIGNOFF) sim benches/top_faults.toml top top_abort --corner tt --samples 2 -j 4 --out build/top_faults
IREF_ABSENT_COMMAND := $(SIGNOFF) sim benches/top_faults.toml top_iref_absent --corner tt --samples 2 -j 2 --out build/top_faults_iref

top-faults: rtl
	mkdir -p build
	status=0; \
	$(ABORT_COMMAND) > build/top_faults.log 2>&1 & abort=$$!; \
	$(IREF_ABSENT_COMMAND) > build/top_faults_iref.log 2>&1 || status=1; \
	wait $$abort || status=1; \
	$(PYTHON) benches/top_faults.py build/top_faults build/top_faults_iref "$(ABORT_COMMAND)" "$(IREF_ABSENT_COMMAND)" > doc/top_faults.md || status=1; \
	exit $$status

clean:
	rm -rf build
