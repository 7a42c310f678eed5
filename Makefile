# Transmit-clock PLL: netlists, benches, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/txpll.toml
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists venv loop quick plots model-tables wires crossings unit-test test signoff check clean

all: netlists

# Leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc xschem/netlist.py $(wildcard xschem/symbols/*.sym)
	@mkdir -p $(dir $@)
	$(PYTHON) xschem/netlist.py $< $@

# Main job: the whole closed loop on transistors at one corner (CORNER=tt, ss or ff), outside CI
# A configuration of its own under build/ keeps this hour-long bench out of the sign-off run.
CORNER ?= tt
loop: netlists
	@mkdir -p build/loop
	{ echo 'include = "$(CONFIG)"'; echo '[[bench]]'; echo 'name = "whole_loop"'; \
	  echo 'command = "python3 benches/loop.py --whole"'; sed -n 's/^cells = /cell = /p' $(CONFIG); \
	  echo 'minutes = 180'; } > build/loop/whole.toml
	rm -rf build/loop/$(CORNER)
	$(PYTHON) benches/follow.py --label "loop $(CORNER)" --log build/loop/$(CORNER)/spec/whole_loop/$(CORNER)/command.log \
	  $(SIGNOFF) sim build/loop/whole.toml whole_loop --corner $(CORNER) --out build/loop/$(CORNER)

# Quick look: the model alone at one corner from its committed table, in well under a minute
quick: venv
	@mkdir -p build/quick
	$(VENV_PYTHON) model/quick.py model/tables/$(CORNER).json --png build/quick/quick_$(CORNER).png

# Datasheet pictures, each from a fresh run of its bench in a folder of its own under build/plots
# The runs are independent, so PLOT_JOBS of them go side by side, by default as many as the load leaves
# cores free. Nothing is kept from an earlier call. The benches run under names of their own, as make loop
# does, because signoff sim at tt or ff counts the rows that only the ss run measures as not measured and
# exits 1, so its status would not tell a failed bench.
PLOTS := build/plots
PLOT_JOBS ?= $(shell $(PYTHON) -c 'import os; print(max(1, min(5, os.cpu_count() - round(os.getloadavg()[0]))))')
PLOT_RUNS := loop-tt model-tt dco_tune-tt dco_tune-ss dco_tune-ff
plot_bench = $(word 1,$(subst -, ,$(1)))
plot_corner = $(word 2,$(subst -, ,$(1)))
plot_command = $(SIGNOFF) sim $(PLOTS)/plots.toml plot_$(call plot_bench,$(1)) --corner $(call plot_corner,$(1)) --out $(PLOTS)/$(1)

plots: netlists venv
	rm -rf $(PLOTS)
	@mkdir -p $(PLOTS)
	{ echo 'include = "$(CONFIG)"'; for bench in dco_tune loop model; do echo '[[bench]]'; echo "name = \"plot_$$bench\""; \
	  sed -n "/^name = \"$$bench\"/,/^minutes/{/^command\|^cell\|^minutes/p}" $(CONFIG); done; } > $(PLOTS)/plots.toml
	$(MAKE) --no-print-directory -j$(PLOT_JOBS) $(PLOT_RUNS:%=$(PLOTS)/%.done)
	$(VENV_PYTHON) model/plots.py --runs $(PLOTS) --out doc/plots

$(PLOTS)/%.done:
	MODEL_TABLE_GENERATOR="make plots ($(call plot_command,$*))" \
	$(PYTHON) benches/follow.py --label "$*" \
	  --log $(PLOTS)/$*/spec/plot_$(call plot_bench,$*)/$(call plot_corner,$*)/command.log $(call plot_command,$*)
	{ git describe --always --dirty --abbrev=7; echo "$(call plot_command,$*)"; } > $@

# Corner tables of the loop model, for the logic bench; make -j3 model-tables runs the corners side by side
# A row of the model bench may fail while its characterisation stands, so the table is taken whenever this
# run wrote it, and a run that wrote none stops the target.
MODEL_CORNERS := tt ss ff
model-tables: $(MODEL_CORNERS:%=model-table-%)

model-table-%: netlists
	rm -rf build/work/model-tables/$*
	MODEL_TABLE_GENERATOR="make model-tables (signoff sim $(CONFIG) model --corner $*)" \
	$(SIGNOFF) sim $(CONFIG) model --corner $* --out build/work/model-tables/$* \
	  || echo "model-tables: the model bench at $* did not pass, its table is taken if it was written"
	cp build/work/model-tables/$*/spec/model/$*/table.json model/tables/$*.json

# Every bench at tt, ss and ff with the wire loads at 0.15 and 0.3 fF, and the blocks' shortest benches at
# the crossings of the ranges, outside CI; JOBS runs go side by side
JOBS ?= $(shell nproc)
wires: netlists
	$(PYTHON) benches/sweeps.py wires --jobs $(JOBS) --doc doc/tables/wire_loads.rst

crossings: netlists
	$(PYTHON) benches/sweeps.py crossings --jobs $(JOBS) --doc doc/tables/crossings.rst

# Python environment of the tests, in the checkout so that a fresh machine and an empty HOME both serve
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
TEST_PACKAGES := pytest cocotb==2.1.0 matplotlib==3.11.2

venv: $(VENV)/.installed

# A change of the package list above installs again.
$(VENV)/.installed: Makefile
	python3 -m venv --system-site-packages $(VENV)
	$(VENV_PYTHON) -m pip install -q --disable-pip-version-check $(TEST_PACKAGES)
	touch $@

# Tests
include tb/Makefile.inc

unit-test: venv
	$(VENV_PYTHON) -m pytest -q tests

test: venv netlists integral-tb cosim-smoke unit-test

# Sign-off, whole, then the open items
signoff: netlists
	$(SIGNOFF) run $(CONFIG)

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
