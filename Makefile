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
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy scipy pytest \
	    || { rm -rf $(VENV); exit 1; }

# -----------------------------------------------------------------------------
# Generated stimulus and initial states
# -----------------------------------------------------------------------------

SEQUENCES := typical critical single_read test_modes energy reset_write
STIMULUS  := $(foreach name,$(SEQUENCES),$(STIM)/$(name).sp $(STIM)/$(name).json)

$(STIM)/%.sp $(STIM)/%.json: scripts/stimulus.py
	mkdir -p $(STIM)
	$(PYTHON) scripts/stimulus.py $* --deck $(STIM)/$*.sp --expect $(STIM)/$*.json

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

$(STIMULUS) $(INITS) $(BUILD)/sram_ctrl_synth.sp: | $(VENV)/bin/python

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
# Later work
# -----------------------------------------------------------------------------

margin model-check datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
