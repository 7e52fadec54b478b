# Radmote build and verification
SIGNOFF ?= signoff
CONFIG := signoff/radmote.toml
CORNER ?= tt

# Project Python, made from requirements.txt on first use
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

RTL := rtl/radmote_ctrl.sv rtl/radmote_ctrl_cosim.sv

.PHONY: all build venv test conv bench signoff clean

all: build

build: build/ctrl.vvp

build/ctrl.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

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

# One bench at one corner, e.g. make bench BENCH=trim CORNER=slow_cold
bench: build venv
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build venv
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
