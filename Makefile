# Transmit-clock PLL: netlists, benches, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/txpll.toml
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all schematics netlists loop unit-test test signoff check clean

all: netlists

# Leaf schematics, drawn from their descriptions in xschem/cells
schematics:
	$(PYTHON) xschem/draw.py

# Leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc xschem/netlist.py $(wildcard xschem/symbols/*.sym)
	@mkdir -p $(dir $@)
	$(PYTHON) xschem/netlist.py $< $@

# Main job: the closed transistor loop at the typical corner
loop: netlists
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# Tests
include tb/Makefile.inc

unit-test:
	$(PYTHON) -m pytest -q tests

test: netlists integral-tb cosim-smoke unit-test

# Sign-off, whole, then the open items
signoff: netlists
	$(SIGNOFF) run $(CONFIG)

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
