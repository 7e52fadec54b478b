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

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# Leak bench reading back known currents into inm at fast_hot, outside CI
.PHONY: leakcheck
leakcheck: build
	$(SIGNOFF) sim $(CONFIG) leak --corner fast_hot --at itest=10f --out build/signoff/leakcheck_10f
	$(SIGNOFF) sim $(CONFIG) leak --corner fast_hot --at itest=1p --out build/signoff/leakcheck_1p
