# ============================================================================
# Makefile               Bausel netlists, tests and sweeps
# ============================================================================

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON  ?= python3
CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLIST := $(CELLS:%=build/netlist/%.spice)
export PYTHONPATH := $(CURDIR)/model

.PHONY: all netlist test clean osc loop full-settling signoff jitter-budget

all: netlist

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# Each run keeps undo in memory, because parallel xschem runs that start in
# the same second otherwise fail.

netlist: $(NETLIST)

build/netlist/%.spice: cells/%.sch $(wildcard symbols/*.sym) xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: netlist
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Benches outside signoff
# ----------------------------------------------------------------------------
# CORNER picks tt, ss or ff. Each run leaves its log in build/.

CORNER ?= tt

osc: netlist
	BAUSEL_CORNER=$(CORNER) $(PYTHON) benches/osc.py | tee build/osc_$(CORNER).log

loop: netlist
	BAUSEL_CORNER=$(CORNER) $(PYTHON) benches/loop.py | tee build/loop_$(CORNER).log

# STEP sets the largest step (default 1 ps), PRESET="BAND VCTL" skips the band search and trim
full-settling: netlist
	BAUSEL_CORNER=$(CORNER) $(PYTHON) benches/loop.py --full-settling \
	    $(if $(STEP),--step $(STEP)) $(if $(PRESET),--preset $(PRESET)) \
	    | tee build/full_settling_$(CORNER).log

# The budget adds the pfd, divider and buffer to the model bench's log of the
# same corner (MODEL_LOG), which is made first when it is missing. It takes
# about 20 CPU-minutes, so it stays out of CI.

MODEL_LOG ?= build/model_$(CORNER).log

build/model_%.log: $(NETLIST)
	@mkdir -p build
	BAUSEL_CORNER=$* $(PYTHON) benches/model.py | tee $@.part
	mv $@.part $@

jitter-budget: netlist $(MODEL_LOG)
	BAUSEL_CORNER=$(CORNER) $(PYTHON) benches/jitter_budget.py $(MODEL_LOG) \
	    | tee build/jitter_budget_$(CORNER).log

signoff: netlist
	signoff run signoff/bausel.toml

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Sequencer bench
# ----------------------------------------------------------------------------

.PHONY: logic

logic:
	@mkdir -p build
	$(PYTHON) benches/logic.py | tee build/logic.log
