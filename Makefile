# =============================================================================
# Makefile                      Build, run and check the sram16x16 macro
# =============================================================================

BUILD   ?= build
VENV    := .venv
PYTHON  ?= $(VENV)/bin/python
CONFIG  := signoff/sram16x16.toml
STIM    := $(BUILD)/stim

include rtl/sequencer.mk

.PHONY: all build typical corners test pytest signoff
.PHONY: margin layout layout-plot lvs pex model-check datasheet

all: build

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------

# The benches' post scripts call .venv/bin/python, so the environment is made
# here even when PYTHON names another interpreter.
$(VENV)/bin/python:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib \
	    || { rm -rf $(VENV); exit 1; }

# -----------------------------------------------------------------------------
# Generated stimulus and initial states
# -----------------------------------------------------------------------------

SEQUENCES := typical critical single_read test_modes energy reset_write
STIMULUS  := $(foreach name,$(SEQUENCES),$(STIM)/$(name).sp $(STIM)/$(name).json)
STIMULUS  += $(STIM)/setup_hold.sp $(STIM)/setup_hold.json

$(STIM)/%.sp $(STIM)/%.json: scripts/stimulus.py
	mkdir -p $(STIM)
	$(PYTHON) scripts/stimulus.py $* --deck $(STIM)/$*.sp --expect $(STIM)/$*.json

# Inputs valid only for the setup and hold targets around each edge, at
# 100 MHz with the shortest low phase
$(STIM)/setup_hold.sp $(STIM)/setup_hold.json: scripts/stimulus.py
	mkdir -p $(STIM)
	$(PYTHON) scripts/stimulus.py setup_hold --window 1.49 0.59 --period-ns 10 --high-ns 5.5 \
	    --deck $(STIM)/setup_hold.sp --expect $(STIM)/setup_hold.json

# The benches simulate the drawn columns and replica, so the names are the
# extracted ones.
$(STIM)/init_checkerboard.sp: scripts/gen_array_init.py
	mkdir -p $(STIM)
	$(PYTHON) scripts/gen_array_init.py xsram.xcore --pattern 1 --drawn > $@

$(STIM)/init_critical.sp: scripts/gen_array_init.py
	mkdir -p $(STIM)
	$(PYTHON) scripts/gen_array_init.py xsram.xcore --pattern 2 --drawn > $@

$(STIM)/init_split.sp: scripts/gen_array_init.py
	mkdir -p $(STIM)
	$(PYTHON) scripts/gen_array_init.py xsram.xcore --pattern 2 --split --drawn > $@

$(STIM)/init_core.sp: scripts/gen_array_init.py
	mkdir -p $(STIM)
	$(PYTHON) scripts/gen_array_init.py xcore --pattern 2 --drawn > $@

INITS := $(STIM)/init_checkerboard.sp $(STIM)/init_critical.sp $(STIM)/init_split.sp \
         $(STIM)/init_core.sp

$(STIMULUS) $(INITS) $(BUILD)/sram_ctrl_routed.sp: | $(VENV)/bin/python

build: sequencer layout $(STIMULUS) $(INITS)

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

typical: build
	signoff sim $(CONFIG) typical --corner tt

corners: build
	for corner in tt ss ff sf fs; do \
	    signoff sim $(CONFIG) critical_path --corner $$corner || exit 1; \
	done

pytest: | $(VENV)/bin/python
	$(PYTHON) -m pytest -q tests

test: build pytest
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

# -----------------------------------------------------------------------------
# Drawn core
# -----------------------------------------------------------------------------

CORE       := signoff/sram16x16_core.toml
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY ?= $(PYTHON_EXE)

layout:
	LAYOUT_OUT=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	test -f $(BUILD)/layout/column.gds && test -f $(BUILD)/layout/replica_column.gds

layout-plot: layout
	$(KLAYOUT_PY) layout/plot.py $(BUILD)/layout doc/core_layout.png

lvs: layout
	signoff run $(CORE) --only drc,lvs --out $(BUILD)/signoff-core

pex: layout
	signoff run $(CORE) --only pex --out $(BUILD)/signoff-core

# -----------------------------------------------------------------------------
# Real-number model
# -----------------------------------------------------------------------------

# at all five corners, since model_agreement names none
model-check: build
	signoff sim $(CONFIG) model --out $(BUILD)/signoff-model

# -----------------------------------------------------------------------------
# Statistical margin
# -----------------------------------------------------------------------------

MARGIN_OUT ?= $(BUILD)/signoff-margin

# scripts/margin.py writes build/margin.txt, failures too, and the sweep takes
# 9 to 10 minutes with two ngspice runs at a time.
margin: build
	rm -f build/margin.txt
	signoff sim $(CONFIG) margin --corner tt --samples 0 --out $(MARGIN_OUT); \
	    status=$$?; cat build/margin.txt; exit $$status

# -----------------------------------------------------------------------------
# Sequencer flow
# -----------------------------------------------------------------------------

FLOW_OUT := $(BUILD)/flow

.PHONY: flow

flow: | $(VENV)/bin/python
	flow/run_flow.sh $(FLOW_OUT)
	$(PYTHON) scripts/flow_figures.py $(FLOW_OUT)

# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------

# The datasheet is written from the last signoff run in build/signoff, and
# the run is made first when there is none. make margin's report goes in
# when build/margin.txt is there. The plot of one read comes from a split run
# made here each time, so its waveforms stay in the build folder.
SIGNOFF_OUT   := $(BUILD)/signoff
READ_WAVE_OUT := $(BUILD)/read-wave
COMMIT        := $(shell git rev-parse --short HEAD 2>/dev/null)$(shell git diff --quiet HEAD 2>/dev/null || echo " with changes")
RUN_NAME      ?= signoff run of commit $(COMMIT)
MARGIN_RUN    ?= make margin on commit $(shell git rev-parse --short HEAD 2>/dev/null)
READ_WAVE_RUN ?= split bench at tt with no mismatch on commit $(COMMIT)

datasheet: build | $(VENV)/bin/python
	test -f $(SIGNOFF_OUT)/sram16x16/spec/values.csv && test -f $(SIGNOFF_OUT)/sram16x16_core/spec/values.csv \
	    || $(MAKE) test
	signoff sim $(CONFIG) split --corner tt --samples 0 --out $(READ_WAVE_OUT)
	$(PYTHON) scripts/datasheet.py --macro $(SIGNOFF_OUT)/sram16x16 --core $(SIGNOFF_OUT)/sram16x16_core \
	    --run-name "$(RUN_NAME)" --out doc/datasheet.md \
	    --read-wave $(READ_WAVE_OUT)/spec/split/tt/read_wave.txt --read-wave-run "$(READ_WAVE_RUN)" \
	    $(if $(wildcard $(BUILD)/margin.txt),--margin $(BUILD)/margin.txt --margin-run "$(MARGIN_RUN)")
