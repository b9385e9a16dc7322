# =============================================================================
# synth_sequencer.tcl           Sequencer synthesis onto sky130_fd_sc_hd
# =============================================================================

yosys -import

set build   [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# -----------------------------------------------------------------------------
# Read and elaborate
# -----------------------------------------------------------------------------

# The Verilog frontend is used because read_slang lowers always_latch as a
# combinational process. It folds rst_n into the data and enable of a plain
# latch, which races when rst_n rises while the latches are closed.
read_liberty -lib $liberty
read_verilog -sv rtl/sram_ctrl.sv
hierarchy -check -top sram_ctrl

# -----------------------------------------------------------------------------
# Synthesis and mapping
# -----------------------------------------------------------------------------

synth -top sram_ctrl -flatten

# lpflow cells are power-domain isolation cells
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# -----------------------------------------------------------------------------
# Checks and outputs
# -----------------------------------------------------------------------------

check -assert
select -assert-none {t:$_*}

# every latch keeps its asynchronous reset
select -assert-count 24 {t:sky130_fd_sc_hd__dlrt*}
tee -o $build/sram_ctrl_synth.stat stat -liberty $liberty

write_verilog -noattr $build/sram_ctrl_synth.v
write_json $build/sram_ctrl_synth.json
