# sram16x16

sram16x16 is a 16-word by 16-bit self-timed SRAM macro in SKY130 for a microcontroller's register file and scratchpad. It runs from 1.62 to 1.98 V over -40 to 125 C. A read is timed by a replica bitline, which dummy bitline drivers discharge at twice the bit cell's pull-down and pass-gate widths, so sense enable follows the cell across corners. Two test-mode pins fire sense early or late for production screening and debug. The circuits are hand-written SPICE for ngspice, and the sequencer is synthesisable SystemVerilog.

## 1 Block diagram

The inputs are held by transparent-low latches in the sequencer, so the address is decoded while clk is low. The rising clock edge releases the precharge and starts the access through a transistor clock buffer in the control block. wlen raises the selected wordline and, through a scaled row driver, the dummy wordline, so the dummy bitline and the data bitlines start to fall together. Two matched detectors read the dummy bitline. detect fires sae, and stop drops wlen and the driver units' enables, so the read ends at detect and the dummy bitline stops near the detectors' threshold.

```
  cs we addr[3:0] din[15:0] tm[1:0] rst_n            clk
                  |                                   |
      +-----------v------------+                      |
      | sequencer              |  latches open while  |
      | rtl/sram_ctrl.sv       |  clk and pre_n low   |
      +---+-------------+------+                      |
   addr_l |  cs_l, we_l, tm_early, tm_late    din_l   |
  +-------v------+  +---v------------------------+    |
  | row_decoder  |  | control                    |<---+
  | predecode,   |<-| clock buffer, wlen, done   |
  | NOR2, wl and |  | latch, pre_n, wen and sae  |
  | dummy wl     |  | drivers, unit enables      |
  | drivers      |  +---^----------+-------------+
  +--+-------+---+      | detect,  | en[2:0], rd_pre_n,
     |       |          | stop     | done_n
     |       | dwl  +---+----------v-------------+
     |       +----->| replica_column: 16 dummy   |
     |              | cells, 6 DBD units, P1,    |
     | wl[15:0]     | two footed detectors       |
  +--v--------------+----------------------------+------------+
  | 16 x column: 16 bit cells, precharge and equalizer,       |
  | write driver, sense amplifier with output latch           |
  +-----------------------------+-----------------------------+
                                | dout[15:0]
```

## 2 Pins

The macro has the pins below. The clock runs at up to 100 MHz with a duty cycle of 45 to 55%.

| Pin        | Dir    | Function |
|------------|--------|----------|
| clk        | in     | An access starts at the rising edge when cs is high. A write ends at the falling edge. |
| rst_n      | in     | Asynchronous reset of the sequencer, active low |
| cs         | in     | Chip select |
| we         | in     | Write enable, 1 for a write |
| addr[3:0]  | in     | Word address |
| din[15:0]  | in     | Write data |
| tm[1:0]    | in     | Test mode: 00 normal, 01 early sense, 10 late sense, 11 normal |
| dout[15:0] | out    | Read data, held until the next read |
| vdd, vss   | supply | 1.62 to 1.98 V |

## 3 Results

The figures below come from the continuous-integration run of commit 7f12996 (a fresh clone, `bash .ci/run` with an empty HOME), in which `signoff run signoff/sram16x16.toml` ended SIGNOFF OPEN with read_energy, sense_energy and detect_level on signoff/pending, and `signoff run signoff/sram16x16_core.toml` ended SIGNOFF PASS (rows marked core). The data column and the replica column are simulated from their extracted layouts (capacitance only), and control, the row decoder and the sequencer from their schematics, the sequencer as the routed kit-cell netlist in read_energy and write_timing and in d_cosim elsewhere. signoff labels such figures "on the schematic", because not every block is drawn. The model, logic and flow figures come from the real-number model, Icarus and OpenROAD. Rows that are not met stand in signoff/pending with their reason.

| Row | Bench | Limit | Figure | Where |
|-----|-------|-------|--------|-------|
| function_typical | typical | at least 512 bit | 512 bit | tt |
| function_corners | critical_path | at least 32 bit | 32 bit | every corner |
| access_time | critical_path | at most 4.0 ns | 2.84 ns | ss, worst of five corners |
| access_time_stretch | critical_path | at most 3.0 ns | 2.84 ns | ss, worst of five corners |
| sense_offset_sigma | sense_offset | at most 8 mV | 6.76 mV | tt, sigma of 40 samples, drawn column, in a read (bitlines floating from the column's own precharge, one pulled by a cell current) |
| sense_offset_read (project) | sense_offset | at most 8 mV | 6.16, 6.24 mV | tt, fs, sigma of 120 samples, drawn column, in a read |
| sense_offset_read_corners (project) | sense_offset | at most 8 mV | 6.33, 6.19, 5.77 mV | ss, ff, sf, sigma of 40 samples, drawn column, in a read |
| split_mean | split | at least 40 mV | 526.9, 505.9, 627.5, 553.0, 372.6 mV | tt, ss, ff, sf, fs, mean of 40 samples |
| split_sigma | split | no limit | 19.4, 26.9, 21.5, 28.9, 15.8 mV | tt, ss, ff, sf, fs, 40 samples |
| split_margin (goal) | split | at least 40 mV | 439.4, 384.9, 530.6, 423.2, 301.7 mV | tt, ss, ff, sf, fs |
| split_ratio (goal) | split | at most 2.0 | 1.684 | five corners |
| write_tcrit | tcrit | at most 0.5 | 0.0718 | sf, worst of 40 samples |
| write_every_sample | tcrit | at least 1 | 1 | sf, every one of 40 samples |
| write_tcrit_fs (project) | tcrit | at most 0.5 | 0.0852 | fs at -40 C, worst of 40 samples |
| write_every_sample_fs (project) | tcrit | at least 1 | 1 | fs at -40 C, every one of 40 samples |
| read_energy | read_energy | at most 3 pJ | 6.21 pJ | tt; not met |
| sense_energy (project) | read_energy | at most 1.0 pJ | 2.75 pJ | tt; not met |
| early_split_ratio | test_modes | 0.40 to 0.70 | 0.451 | tt |
| late_split_ratio (project) | test_modes | at least 1.3 | 1.66 | tt |
| test_mode_reads (project) | test_modes | at least 80 bit | 80 bit | tt |
| order_wordline (project) | critical_path | at least 0 ns | 0.204 ns | ff, worst of five corners |
| order_sense (project) | critical_path | at least 0 ns | 0.423 ns | ff, worst of five corners |
| precharge_release (project) | critical_path | at least 0 ps | 254 ps | ff, worst of five corners |
| wordline_after_sense (project) | split | at most 150 ps | 103 ps | tt, worst of 40 samples |
| dummy_bitline_low (project) | split | at least -0.05 V | 0.472 V | sf, worst of five corners and 40 samples |
| detect_level (project) | split | at least 0.45 | 0.499, 0.412, 0.488, 0.375, 0.646 | tt, ss, ff, sf, fs, mean of 40 samples (0.369 worst, sf); not met at ss and sf |
| sense_delay_tt (project) | split | at most 100 ps | 96.9 ps | tt, worst of 40 samples |
| sense_delay_slow (project) | split | at most 170 ps | 137.0 ps | ss, worst of ss and sf, 40 samples each |
| replica_over_sense_delay (project) | split | at least 2.0 | 3.36 | ss, worst of five corners and 40 samples |
| long_write_sense (project) | long_write | at most 0.1 | 0.0015 | fs, clk high for 20 us |
| reset_write_reads (project) | reset_write | at least 64 bit | 64 bit | tt |
| setup_hold_reads (project) | write_timing | at least 64 bit | 64 bit | ss and ff, inputs valid from 1.490 ns before to 0.590 ns after each edge |
| cosim_window_reads (project) | cosim_window | at least 64 bit | 64 bit | every corner, inputs valid only from setup to hold through kit buffers, d_cosim sequencer |
| model_agreement | model | at most 10% | 1.87, 1.65, 0.75, 1.34, 2.69% | tt, ss, ff, sf, fs, model against transistors |
| logic_checks, logic_failures | logic | at least 100, at most 0 | 144, 0 | Icarus, self-checking bench around the model |
| logic_reset | logic | at most 0 | 0 | Icarus, sequencer outputs after reset |
| flow_setup_slack, flow_hold_slack | flow | at least 0 ns | 0.000, 0.413 ns | OpenROAD, worst of slow and fast with a 5% derate |
| flow_route_violations | flow | at most 0 | 0 | OpenROAD, after detailed routing |
| faults | | each caught | 3 of 3 | predecode_literal, test_mode_decode and unit_enable_copy |
| sense_offset_sigma_column (core) | sense_offset | at most 8 mV | 6.76 mV | tt, sigma of 40 samples, drawn column, in a read |
| sense_kickback (core) | sense_offset | no limit | 356.1 mV | tt, larger fall of either floating bitline while sae is high, mean of 40 samples |
| replica_delay_spread (core) | replica_delay | at most 0.013 | 0.0071, 0.0077, 0.0061 | tt, ss, ff, sigma over mean of 40 samples, drawn replica column |
| replica_delay_mean (core) | replica_delay | no limit | 387.7, 459.2, 263.8 ps | tt, ss, ff, mean of 40 samples, dwl to detect |
| drc, lvs, pex (core) | | zero errors, match | passed | column (620.6 um2) and replica_column (494.0 um2) |
| faults (core) | | each caught | 1 of 1 | sense_strap_contact |

The setup slack of 0.000 ns is that of the latches' time borrowing, which OpenSTA reports at zero. In the split bench of the same run T/t_d averages 4.04, 3.42, 3.67, 3.57 and 4.29 at tt, ss, sf, fs and ff, and the dummy wordline leads the wordline by 42 to 81 ps (means at each corner), because its driver is sized for the heavier load of mode 01.

The sense amplifier takes the bitlines on the gates of its input pair, so the split at sense enable is larger than before (each bitline lost the isolation device and latch node it carried) while the bitline charge, set by the cell current over the wordline time, is not. The read energy of 6.21 pJ breaks down by supply as below, against the ledger of the architecture's fifth version (read_energy at tt in the same run; pJ per read). wlen's driver sits on the control line.

| Line | Energy (pJ) | Ledger (pJ) |
|------|-------------|-------------|
| Bitlines before sae falls (cells, precharge, write drivers) | 0.77 | 0.55 |
| Bitlines after sae falls | -0.15 | 0.03 |
| Sense latch and decision flags | 1.66 | 0.40 |
| Output latch | 0.33 | 0.12 |
| dout drivers | 0.21 | 0.20 |
| sae line | 0.69 | 0.20 |
| Control (clock buffer, wlen, done latch, enables, wen) | 0.95 | 0.35 |
| Wordline, dummy wordline and decoder | 0.54 | 0.42 |
| Sequencer (routed kit cells) | 0.48 | 0.18 |
| Dummy bitline, its units and the detectors | 0.39 | 0.20 |
| pre_n line | 0.33 | 0.24 |
| **Total** | **6.21** | **2.89** |

The five sense lines (latch and flags, output latch, dout drivers, bitlines after sae falls and sae) come to 2.75 pJ. The latch nmos (1.68/0.15) and the input pair (3.3/0.5) are sized for the offset in a read, and the same lines came to 2.59 pJ with the smaller pairs (continuous-integration run of commit 4feb46f). The bitlines give charge back after sae falls, because the input pair's gates couple the reset of the latch's internal nodes onto them, and the same charge was drawn while the latch decided. The drawn amplifier's wire is what the schematic lacks (doc/design_notes.md section 9).

The write critical time is found on a grid of 128 wlen widths with 7 bisection steps' resolution, so it reads high by up to one step (35 ps of wlen). The run of `make test` took 1398 s on this machine's 8 cores, with 140.3 one-thread minutes over 664 runs (split 54.8, sense_offset 23.2, typical 13.4, tcrit 12.5, cosim_window 10.6), as scripts/bench_times.py printed them, with no other simulation on the machine. The continuous-integration run of commit 4feb46f took 155.9 one-thread minutes over 339 runs while other simulations shared the cores, and bench_times sums each run folder's wall time, so the two figures are not comparable. The target of half the figure of commit 9e7fe9d is not met.

The sense amplifier's offset is measured as a read presents it. benches/sense_offset.sp releases the bitlines from the column's own precharge, pulls one of them by a cell current while the other stays at vdd, and fires sae through the control block's gate and driver under the other columns' load (89 ps from 20% to 80% at tt). The offset is the bitline split at sae's 50% point where the decision turns. The d_cosim view of the sequencer ends an analog step at every input change, so pins that move while the latches are open are not lost (cosim_window at every corner, doc/design_notes.md section 12). doc/datasheet.md was generated from the same run.

## 4 Use

The project needs these tools on the machine: `signoff` (the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on signoff/pending), ngspice with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, GNU make and the SKY130 kit under `$PDK_ROOT`. The Python scripts use numpy, scipy, matplotlib and pytest in `.venv`, which the Makefile makes from `python3` when it is missing.

The two commands below set up and run the main job and the tests.

```
make typical     # builds, then writes and reads the checkerboard and its inverse at tt
make test        # Python tests, then signoff run on each configuration in signoff/
```

`make corners` runs the critical path at every corner. `make layout` draws the data column and the replica column with Magic into build/layout, `make lvs` checks them (DRC and LVS through signoff/sram16x16_core.toml) and `make pex` extracts them; signoff/sram16x16.toml then simulates the extracted cells in every bench. `make layout-plot` redraws doc/core_layout.png. `make flow` runs the sequencer through the OpenROAD flow into build/flow (make build does the same, since the transistor benches simulate the routed netlist). `make model-check` runs the model bench at the five corners. `make margin` finds the critical supply and temperature and the path-race margin at 4.5 sigma, about 10 minutes on two ngspice runs at a time, and writes build/margin.txt, failures too. `make datasheet` writes doc/datasheet.md and its plots from the signoff run in build/signoff, with build/margin.txt when it is there.

## 5 Contents

The project is laid out as below.

| Path | Contents |
|------|----------|
| cells/ | One SPICE subcircuit a block: bitcell, precharge, write_driver, sense_amp, column, dummy_bitline_driver, replica_column, control, row_decoder, gates, and the array, core and macro tops |
| cells/sram_ctrl_cosim.sp | The sequencer in d_cosim with kit output buffers |
| rtl/ | The sequencer and its d_cosim wrapper, the make rules that build its d_cosim library and routed netlist, and the real-number model of the macro with its model bench |
| verif/ | The self-checking testbench around the model and the sequencer, and the sequencer's reset test |
| flow/ | The OpenROAD flow's design configuration, constraints and corner report for the sequencer |
| layout/ | The Magic Tcl script of the drawn core (bit cell, column, replica column) and its plot script |
| benches/ | ngspice decks of the benches in signoff/sram16x16.toml and signoff/sram16x16_core.toml |
| scripts/ | Stimulus and initial states, read checks, the TCRIT bisection, the routed netlist writer, the model bench, the logic bench, the flow figures, the margin sweep, the datasheet writer and the run-time report |
| tests/ | pytest tests of the scripts and the planted faults |
| signoff/ | The two configurations, the locked limits and the pending list |
| doc/ | The datasheet (generated) with its plots, design notes, the design review table and the plot of the drawn core |
