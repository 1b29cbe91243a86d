SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGURATIONS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl generated test unit controller signoff clean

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

signoff: rtl
	@status=0; for config in $(CONFIGURATIONS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
