# =============================================================================
# sequencer.mk                  Sequencer co-simulation library and netlist
# =============================================================================

BUILD  ?= build
PYTHON ?= .venv/bin/python

SEQ_RTL      := rtl/sram_ctrl.sv
SEQ_COSIM    := $(SEQ_RTL) rtl/sram_ctrl_cosim.sv
SEQ_VLNGGEN  := $(BUILD)/sram_ctrl_vlnggen

.PHONY: sequencer
sequencer: $(BUILD)/sram_ctrl_cosim.so $(BUILD)/sram_ctrl_synth.sp

# -----------------------------------------------------------------------------
# d_cosim library
# -----------------------------------------------------------------------------

# vlnggen names its output after a .v source and falls back to a bare ".so"
# for .sv sources, so the library is renamed here.
$(BUILD)/sram_ctrl_cosim.so: $(SEQ_COSIM)
	rm -rf $(SEQ_VLNGGEN)
	mkdir -p $(SEQ_VLNGGEN)
	cd $(SEQ_VLNGGEN) && ngspice vlnggen -- --top-module sram_ctrl_cosim \
	    $(abspath $(SEQ_COSIM)) > vlnggen.log 2>&1
	mv $(SEQ_VLNGGEN)/.so $@

# -----------------------------------------------------------------------------
# Synthesized netlist
# -----------------------------------------------------------------------------

$(BUILD)/sram_ctrl_synth.json: $(SEQ_RTL) scripts/synth_sequencer.tcl
	mkdir -p $(BUILD)
	BUILD=$(BUILD) yosys -q -l $(BUILD)/sram_ctrl_synth.log -c scripts/synth_sequencer.tcl

$(BUILD)/sram_ctrl_synth.sp: $(BUILD)/sram_ctrl_synth.json cells/sram_ctrl_cosim.sp scripts/sequencer_netlist.py
	$(PYTHON) scripts/sequencer_netlist.py $< cells/sram_ctrl_cosim.sp $@
