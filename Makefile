# Radmote build and verification
SIGNOFF ?= signoff
CONFIG := signoff/radmote.toml
CORNER ?= tt

# Project Python, made from requirements.txt on first use
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

RTL := rtl/radmote_ctrl.sv rtl/radmote_ctrl_cosim.sv

.PHONY: all build layout venv test conv bench signoff plots crossings conv-schematic mismatch fullscale ramp ptrim-channel clean

all: build

build: build/ctrl.vvp layout

build/ctrl.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

# Drawn integrating core, GDS and .mag under build/layout
layout: build/layout/radmote_core.gds

build/layout/radmote_core.gds: layout/radmote_core.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/radmote_core.tcl

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# Main job: the channel converting at the typical corner
conv: build venv
	$(SIGNOFF) sim $(CONFIG) conv --corner tt

# Logic bench and reset test in Icarus, and the OpenROAD flow of the logic (build/logic, build/flow)
.PHONY: logic flow
logic:
	python3 benches/logic/run_logic.py

flow:
	python3 flow/run_flow.py

# One bench at one corner, e.g. make bench BENCH=trim CORNER=slow_cold
bench: build venv
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build venv
	$(SIGNOFF) run $(CONFIG)

# Datasheet plots from a results folder, e.g. make plots RESULTS=build/signoff/radmote PLOT_DIR=build/plots PLOTS=startup,loop,trim
RESULTS ?= build/signoff/radmote
PLOT_DIR ?= doc
PLOTS ?= startup,loop,trim,transfer,noise,ptrim

plots: venv
	$(PYTHON) doc/plots.py $(RESULTS) --out $(PLOT_DIR) --only $(PLOTS)

# Recorded runs, outside CI; results go into doc/recorded_runs.rst
CROSSINGS := recorded/crossings.toml
CROSSING_CORNERS := ss_cold_low_rc ff_hot_low_supply ff_hot_high_rc

crossings: build venv
	mkdir -p build/recorded
	for bench in startup loop packet trim ptrim; do \
	  for corner in $(CROSSING_CORNERS); do \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --samples 0 --out build/recorded/crossings_$${bench}_$${corner} || exit 1; \
	  done; \
	done 2>&1 | tee build/recorded/crossings.log

# Ten fixed-seed mismatch samples of the packet charges at the fixed codes and of the
# packet-size trim at tt, two runs at a time
mismatch: build venv
	$(SIGNOFF) sim $(CONFIG) packet --corner tt --samples 10 -j 2 --out build/mismatch
	$(PYTHON) benches/packet_post.py --mismatch build/mismatch
	$(SIGNOFF) sim $(CONFIG) ptrim --corner tt --samples 10 -j 2 --out build/mismatch_ptrim
	$(PYTHON) benches/ptrim_bench.py --mismatch build/mismatch_ptrim

# The whole channel from a 1 ms supply ramp through the trim to a conversion at slow_cold
ramp: build venv
	mkdir -p build/recorded
	$(SIGNOFF) sim recorded/ramp.toml conv --corner slow_cold -j 1 --out build/recorded/ramp 2>&1 | tee build/recorded/ramp.log

# Double packets at full scale: 15 nA at fast_hot
fullscale: build venv
	mkdir -p build/recorded
	$(SIGNOFF) sim recorded/fullscale.toml conv --corner fast_hot -j 1 --out build/recorded/fullscale 2>&1 | tee build/recorded/fullscale.log

# The whole channel through one packet-size trim of each sign, the logic choosing the
# codes, at the three corners, one run at a time
PTRIM_CORNERS ?= tt slow_cold fast_hot

ptrim-channel: build venv
	mkdir -p build/recorded
	for corner in $(PTRIM_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) ptrim_channel --corner $$corner --out build/recorded/ptrim_channel_$$corner || exit 1; \
	done 2>&1 | tee build/recorded/ptrim_channel.log

# Conversion on the core's schematic, beside the extracted core that sign-off uses
conv-schematic: build venv
	mkdir -p build/recorded
	for corner in tt slow_cold fast_hot; do \
	  $(SIGNOFF) sim $(CONFIG) conv --corner $$corner --schematic --out build/recorded/conv_schematic_$$corner || exit 1; \
	done 2>&1 | tee build/recorded/conv_schematic.log

clean:
	rm -rf build

# Leak bench reading back known currents into inm at fast_hot, and its spread over ten
# fixed-seed mismatch samples there, outside CI
.PHONY: leakcheck
leakcheck: build venv
	mkdir -p build/recorded
	for current in 10f 1p; do \
	  $(SIGNOFF) sim $(CONFIG) leak --corner fast_hot --at itest=$$current --out build/recorded/leakcheck_$$current || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) leak --corner fast_hot --at itest=$$current --schematic --out build/recorded/leakcheck_schematic_$$current || exit 1; \
	done 2>&1 | tee build/recorded/leakcheck.log
	$(SIGNOFF) sim $(CONFIG) leak --corner fast_hot --samples 10 -j 2 --out build/recorded/leakcheck_mismatch 2>&1 | tee -a build/recorded/leakcheck.log
	$(PYTHON) benches/leak_post.py --mismatch build/recorded/leakcheck_mismatch | tee -a build/recorded/leakcheck.log