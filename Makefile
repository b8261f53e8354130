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
	{ echo "run commit = $$(git rev-parse --short=7 HEAD)$$(git status --porcelain -uno | grep -q . && echo +changes)"; \
	  BAUSEL_CORNER=$(CORNER) $(PYTHON) benches/loop.py --full-settling \
	    $(if $(STEP),--step $(STEP)) $(if $(PRESET),--preset $(PRESET)); } \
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

# ----------------------------------------------------------------------------
# Step comparisons and the oscillator's gains
# ----------------------------------------------------------------------------
# gains-step runs loop_gains (GAINS_PART=gains) or the model bench's charge
# kicks (GAINS_PART=kicks) at 1 and 2 ps, and kick-step one kick pair at
# KICK_STEP, kick time KICK_START and stop KICK_STOP, each at the typed band
# table's operating points. osc-gain finds 5 GHz in the ring alone and prints
# its gains and bias start-up. Each leaves its log in build/.

GAINS_PART ?= gains
KICK_N     ?= 20
KICK_STEP  ?= 2e-12
KICK_START ?= 3e-9
KICK_STOP  ?= 9e-9

.PHONY: gains-step kick-step osc-gain

gains-step: netlist
	@mkdir -p build
	BAUSEL_CORNER=$(CORNER) $(PYTHON) benches/gains_step.py $(GAINS_PART) \
	    | tee build/gains_step_$(GAINS_PART)_$(CORNER).log

kick-step: netlist
	@mkdir -p build
	BAUSEL_CORNER=$(CORNER) $(PYTHON) benches/kick_step.py --n $(KICK_N) --step $(KICK_STEP) \
	    --start $(KICK_START) --stop $(KICK_STOP) | tee build/kick_step_$(CORNER).log

osc-gain: netlist
	@mkdir -p build
	BAUSEL_CORNER=$(CORNER) $(PYTHON) benches/osc_gain.py | tee build/osc_gain_$(CORNER).log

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

# ----------------------------------------------------------------------------
# Wire-load study
# ----------------------------------------------------------------------------
# Every bench that feeds a row runs at each corner with cwire doubled and at
# its locked 0.15 fF, so that each margin can be set beside its own. A run
# that leaves no values.csv keeps its log as .failed.log and makes no target,
# so the table reports it missing and a rerun tries it again.

WIRE_BENCHES := osc startup spe duty model loop
WIRE_CORNERS := tt ss ff
WIRE_LOADS   := 0.30 0.15
WIRE_RUNS    := $(foreach load,$(WIRE_LOADS),$(foreach bench,$(WIRE_BENCHES),\
                    $(foreach corner,$(WIRE_CORNERS),build/wire/$(load)fF/$(bench)_$(corner).log)))

.PHONY: wire-study wire-runs wire-table

wire-study: wire-runs
	$(MAKE) wire-table

wire-runs: $(WIRE_RUNS)

wire-table:
	$(PYTHON) -m bausel.wirestudy --runs build/wire --limits signoff/bausel.limits.toml \
	    --doc doc/wire_load_study.md

build/wire/%.log: | netlist
	@mkdir -p $(dir $@)
	load=$(patsubst %fF,%,$(notdir $(patsubst %/,%,$(dir $@)))); \
	name=$(basename $(notdir $@)); bench=$${name%_*}; corner=$${name##*_}; \
	BAUSEL_JOBS=1 signoff sim signoff/bausel.toml $$bench --corner $$corner -j 1 \
	    --at cwire=$${load}e-15 --out $(basename $@) > $(basename $@).part.log 2>&1; \
	echo "signoff sim exit status $$?" >> $(basename $@).part.log; \
	if [ -s $(basename $@)/spec/values.csv ]; then mv $(basename $@).part.log $@; \
	else mv $(basename $@).part.log $(basename $@).failed.log; fi

# ----------------------------------------------------------------------------
# Sequencer flow
# ----------------------------------------------------------------------------
# flow runs the stock OpenROAD flow through the flow bench into build/flow,
# and flow-plot draws that run's GDS with KLayout's Python.

.PHONY: flow flow-plot

KLAYOUT_PYTHON ?= $(PYTHON_EXE)

flow:
	@mkdir -p build
	$(PYTHON) benches/flow.py | tee build/flow.log

flow-plot:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "flow-plot: set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	$(KLAYOUT_PYTHON) flow/plot.py build/flow/results/asap7/sequencer/base/6_final.gds \
	    doc/plots/flow_sequencer.png

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# Each plot is drawn from the runs named beside it in doc/plots/README.md.
# plot-lock and plot-noise run the model bench at tt first (about 11
# CPU-minutes) unless MODEL_RUN names the run folder of one already made,
# for example RUN/spec/model/tt/model_tt of a signoff sim run. plot-settling
# reads the log that full-settling leaves, which takes about 78 CPU-minutes.

.PHONY: plot-tuning plot-lock plot-noise plot-settling

TUNING_CORNERS := tt ss ff
MODEL_RUN      ?= build/runs/model_tt
SETTLING_LOG   ?= build/full_settling_tt.log
PLOT           := $(PYTHON) doc/plots/plot.py

build/tuning_%.csv: | netlist
	@mkdir -p build
	BAUSEL_CORNER=$* nice -n 5 $(PYTHON) benches/tuning.py $@ | tee build/tuning_$*.log

plot-tuning: $(TUNING_CORNERS:%=build/tuning_%.csv)
	$(PLOT) tuning $^ doc/plots/tuning.png

MODEL_BENCH    := $(if $(filter file,$(origin MODEL_RUN)),build/model_tt.log)

plot-lock: $(MODEL_BENCH)
	$(PLOT) lock $(MODEL_RUN) doc/plots/lock_model.png

plot-noise: $(MODEL_BENCH)
	$(PLOT) noise $(MODEL_RUN)/record/noise.json doc/plots/noise_model.png

plot-settling:
	@test -s $(SETTLING_LOG) || { echo "plot-settling: $(SETTLING_LOG) is missing, run make full-settling first" >&2; exit 1; }
	$(PLOT) settling $(SETTLING_LOG) doc/plots/settling_transistor.png

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# RUN is a signoff build folder or a copy of its spec folder, and RUN_NAME
# names that run in the datasheet. The README's results table is printed.

.PHONY: datasheet

RUN      ?= build/signoff/bausel
RUN_NAME ?=

datasheet:
	@test -n "$(RUN_NAME)" || { echo "datasheet: set RUN_NAME to the run's name" >&2; exit 1; }
	$(PYTHON) -m bausel.datasheet --run $(RUN) --run-name "$(RUN_NAME)" --doc doc/datasheet.md --readme

# ----------------------------------------------------------------------------
# Sweeps of temperature and N
# ----------------------------------------------------------------------------
# Every run's log starts with the commit and start time and ends with the
# exit status and end time, and the tables in doc/sweeps.md are written from
# those logs. A run that fails is recorded, never dropped, so the recipes
# carry on past it and the collector's exit status reports it.
# SWEEP_JOBS sets how many simulations run at once.

.PHONY: sweep-temp sweep-temp-runs sweep-temp-table sweep-n sweep-n-runs sweep-n-table FORCE

SWEEP_JOBS    ?= 1
SWEEP_DIR     ?= build/sweep
SWEEP_TEMPS   ?= -40,0,25,85,125
TEMP_BENCHES  := osc startup spe duty model
TEMP_RUN      ?= $(SWEEP_DIR)/temp
TEMP_RUNS     ?= $(TEMP_RUN)
N_RUN         ?= $(SWEEP_DIR)/n
N_MODEL_RUN   ?= $(N_RUN)/model
N_SETTLING    := 12 14 16 18
N_WHOLE       := 10 20
N_LOGS        := $(N_RUN)/model.log $(foreach n,$(N_SETTLING) $(N_WHOLE),$(N_RUN)/loop_n$(n).log)

STAMP_BEGIN = echo "sweep commit = $$(git rev-parse --short=7 HEAD)$$(git status --porcelain -uno | grep -q . && echo +changes)"; \
              echo "sweep started = $$(date -u +%Y-%m-%dT%H:%M:%SZ)"
STAMP_END   = echo "exit status = $$?"; echo "sweep ended = $$(date -u +%Y-%m-%dT%H:%M:%SZ)"

TEMP_COMMAND = signoff sim signoff/bausel.toml $(TEMP_BENCHES) --corner tt --at temp=$(SWEEP_TEMPS) \
               -j $(SWEEP_JOBS) --out $(TEMP_RUN)
MODEL_COMMAND = signoff sim signoff/bausel.toml model --corner tt -j 1 --out $(N_RUN)/model

sweep-temp: sweep-temp-runs
	$(MAKE) sweep-temp-table

sweep-temp-runs: netlist
	@mkdir -p $(SWEEP_DIR)
	{ $(STAMP_BEGIN); echo "command = $(TEMP_COMMAND)"; \
	  BAUSEL_JOBS=1 $(TEMP_COMMAND) 2>&1; $(STAMP_END); } > $(TEMP_RUN).log

sweep-temp-table:
	$(PYTHON) -m bausel.sweeps temp --runs $(TEMP_RUNS) --doc doc/sweeps.md

# The model bench runs under signoff at tt, and N_MODEL_RUN may instead name
# the temperature sweep's run, whose 25 °C point is the same corner. The loop
# bench runs by itself, because it takes --n and --settling-only only on its
# own command line. Each N gets its own run folder, since the bench's local
# corner folder is shared.

sweep-n: sweep-n-runs
	$(MAKE) sweep-n-table

sweep-n-runs: netlist
	$(MAKE) -j $(SWEEP_JOBS) $(N_LOGS)

sweep-n-table:
	$(PYTHON) -m bausel.sweeps n --model-run $(N_MODEL_RUN) --loop-runs $(N_RUN) --doc doc/sweeps.md

$(N_RUN)/model.log: FORCE
	@mkdir -p $(N_RUN)
	{ $(STAMP_BEGIN); echo "command = $(MODEL_COMMAND)"; \
	  BAUSEL_JOBS=1 $(MODEL_COMMAND) 2>&1; $(STAMP_END); } > $@

$(N_RUN)/loop_n%.log: FORCE
	@mkdir -p $(N_RUN)/loop_n$*
	{ $(STAMP_BEGIN); \
	  command="$(PYTHON) benches/loop.py --n $* $(if $(filter $*,$(N_WHOLE)),,--settling-only)"; \
	  echo "command = $$command"; \
	  BAUSEL_JOBS=1 BAUSEL_CORNER=tt SIGNOFF_DIR=$(abspath $(N_RUN))/loop_n$* $$command 2>&1; \
	  $(STAMP_END); } > $@

FORCE:
