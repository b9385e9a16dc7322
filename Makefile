# =============================================================================
# Makefile                      Build, run and check the sram16x16 macro
# =============================================================================

BUILD   ?= build
PYTHON  ?= .venv/bin/python
CONFIG  := signoff/sram16x16.toml
STIM    := $(BUILD)/stim

include rtl/sequencer.mk

.PHONY: all build typical corners test pytest signoff
.PHONY: margin layout lvs pex model-check datasheet

all: build

# -----------------------------------------------------------------------------
# Generated stimulus and initial states
# -----------------------------------------------------------------------------

SEQUENCES := typical critical single_read test_modes energy
STIMULUS  := $(foreach name,$(SEQUENCES),$(STIM)/$(name).sp $(STIM)/$(name).json)

$(STIM)/%.sp $(STIM)/%.json: scripts/stimulus.py
	mkdir -p $(STIM)
	$(PYTHON) scripts/stimulus.py $* --deck $(STIM)/$*.sp --expect $(STIM)/$*.json

$(STIM)/init_checkerboard.sp: scripts/gen_array_init.py
	mkdir -p $(STIM)
	$(PYTHON) scripts/gen_array_init.py xsram.xcore --pattern 1 > $@

$(STIM)/init_critical.sp: scripts/gen_array_init.py
	mkdir -p $(STIM)
	$(PYTHON) scripts/gen_array_init.py xsram.xcore --pattern 2 > $@

$(STIM)/init_split.sp: scripts/gen_array_init.py
	mkdir -p $(STIM)
	$(PYTHON) scripts/gen_array_init.py xsram.xcore --pattern 2 --split > $@

$(STIM)/init_core.sp: scripts/gen_array_init.py
	mkdir -p $(STIM)
	$(PYTHON) scripts/gen_array_init.py xcore --pattern 2 > $@

INITS := $(STIM)/init_checkerboard.sp $(STIM)/init_critical.sp $(STIM)/init_split.sp \
         $(STIM)/init_core.sp

build: sequencer $(STIMULUS) $(INITS)

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

typical: build
	signoff sim $(CONFIG) typical --corner tt

corners: build
	for corner in tt ss ff sf fs; do \
	    signoff sim $(CONFIG) critical_path --corner $$corner || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

test: build pytest
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

# -----------------------------------------------------------------------------
# Later work
# -----------------------------------------------------------------------------

margin layout lvs pex model-check datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
