# Radmote build and verification
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/radmote.toml
CORNER ?= tt

RTL := rtl/radmote_ctrl.sv rtl/radmote_ctrl_cosim.sv

.PHONY: all build test conv bench signoff clean

all: build

build: build/ctrl.vvp

build/ctrl.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

test:
	$(PYTHON) -m pytest -q tests

# Main job: the channel converting at the typical corner
conv: build
	$(SIGNOFF) sim $(CONFIG) conv --corner tt

# One bench at one corner, e.g. make bench BENCH=trim CORNER=slow_cold
bench: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Ten fixed-seed mismatch samples of the packet charges at tt, two runs at a time
.PHONY: mismatch
mismatch:
	$(SIGNOFF) sim $(CONFIG) packet --corner tt --samples 10 -j 2 --out build/mismatch
	$(PYTHON) benches/packet_post.py --mismatch build/mismatch

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
