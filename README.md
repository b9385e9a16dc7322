# sram16x16

sram16x16 is a 16-word by 16-bit self-timed SRAM macro in SKY130 for a microcontroller's register file and scratchpad. It runs from 1.62 to 1.98 V over -40 to 125 C. A read is timed by a replica bitline, which dummy bitline drivers discharge at twice the bit cell's pull-down and pass-gate widths, so sense enable follows the cell across corners. Two test-mode pins fire sense early or late for production screening and debug. The circuits are hand-written SPICE for ngspice, and the sequencer is synthesisable SystemVerilog.

## 1 Block diagram

The inputs are held by transparent-low latches in the sequencer, so the address is decoded while clk is low. The rising clock edge starts the access through a transistor clock buffer in the control block. wlen raises the selected wordline and, through a copy of a row driver, the dummy wordline, so the dummy bitline and the data bitlines start to fall together. When the dummy bitline crosses the detector's threshold, detect ends wlen and fires sae.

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
  +--+-------+---+      | detect   | en[2:0], rd_pre_n
     |       | dwl  +---+----------v-------------+
     |       +----->| replica_column: 16 dummy   |
     |              | cells, 6 DBD units, P1,    |
     | wl[15:0]     | detector                   |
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

The figures below come from `signoff run signoff/sram16x16.toml` and `signoff run signoff/sram16x16_core.toml` in the continuous-integration run of commit ab0ffac, in a fresh clone (SIGNOFF OPEN and SIGNOFF PASS). The data column and the replica column are simulated from their extracted layouts (capacitance only), and control, the row decoder and the sequencer from their schematics. signoff labels such figures "on the schematic", because not every block is drawn. Rows that are not met stand in signoff/pending with their reason.

| Row | Bench | Limit | Figure | Where |
|-----|-------|-------|--------|-------|
| function_typical | typical | at least 512 bit | 512 bit | tt |
| function_corners | critical_path | at least 32 bit | 32 bit | every corner |
| access_time | critical_path | at most 4.0 ns | 2.90 ns | ss, worst of five corners |
| access_time_stretch | critical_path | at most 3.0 ns | 2.90 ns | ss, worst of five corners |
| sense_offset_sigma | sense_offset | at most 8 mV | 5.93 mV | tt, sigma of 40 samples, drawn column |
| split_mean | split | at least 40 mV | 730.2, 801.1, 952.5, 983.1, 480.6 mV | tt, ss, ff, sf, fs, mean of 40 samples |
| split_sigma | split | no limit | 21.5, 30.9, 26.6, 33.8, 15.2 mV | tt, ss, ff, sf, fs, 40 samples |
| split_margin (goal) | split | at least 40 mV | 633.3, 662.2, 832.8, 831.1, 412.3 mV | tt, ss, ff, sf, fs |
| split_ratio (goal) | split | at most 2.0 | 2.045 | five corners; not met |
| write_tcrit | tcrit | at most 0.5 | 0.0789 | sf, worst of 40 samples |
| write_every_sample | tcrit | at least 1 | 1 | sf, every one of 40 samples |
| write_tcrit_fs (project) | tcrit | at most 0.5 | 0.0876 | fs at -40 C, worst of 40 samples |
| write_every_sample_fs (project) | tcrit | at least 1 | 1 | fs at -40 C, every one of 40 samples |
| read_energy | read_energy | at most 3 pJ | 5.68 pJ | tt; not met |
| early_split_ratio | test_modes | 0.40 to 0.70 | 0.607 | tt |
| late_split_ratio (project) | test_modes | at least 1.3 | 1.566 | tt |
| test_mode_reads (project) | test_modes | at least 80 bit | 80 bit | tt |
| order_wordline (project) | critical_path | at least 0 ns | 0.207 ns | ff, worst of five corners |
| order_sense (project) | critical_path | at least 0 ns | 0.318 ns | ff, worst of five corners |
| long_write_sense (project) | long_write | at most 0.1 | 0.0077 | fs, clk high for 20 us |
| reset_write_reads (project) | reset_write | at least 64 bit | 64 bit | tt |
| sense_offset_sigma_column (core) | sense_offset | at most 8 mV | 5.93 mV | tt, ss and ff, worst sigma of 40 samples, drawn column |
| drc, lvs, pex (core) | | zero errors, match | passed | column (566.3 um2) and replica_column (453.5 um2) |
| model, logic and flow rows | none | | not built | listed in signoff/pending |

The mode-00 split at tt is 727 mV in test_modes. The replica delay T is 2.6 to 3.1 times t_d (split, every corner, all 40 samples), and the dummy wordline follows the wordline by -18 to 27 ps. The read energy of 5.68 pJ breaks down by supply branch as below (read_energy at tt in the same run; pJ per read).

| Branch | Energy (pJ) | Budget (pJ) |
|--------|-------------|-------------|
| Bitlines (cells, precharge, write drivers) | 1.73 | 0.60 |
| Sense amplifiers and outputs | 1.23 | 0.80 |
| Wordline and decoder | 0.74 | 0.30 |
| Control (clock buffer, wlen, wen, done latch) | 0.64 | 0.15 |
| sae line | 0.58 | 0.25 |
| Dummy bitline | 0.31 | 0.15 |
| pre_n line | 0.28 | 0.15 |
| Sequencer | 0.18 | 0.25 |

The write critical time is found by a bisection of the wordline pulse with 7 steps, so it reads high by up to one step (35 ps of wlen). The CI run took 1019 s for `make test` on 8 cores, with 118 one-thread minutes over 330 runs (split 61, tcrit 24, typical 13).

## 4 Use

The project needs these tools on the machine: `signoff` (the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on signoff/pending), ngspice with d_cosim, Verilator, Yosys, Magic, Netgen, KLayout, GNU make and the SKY130 kit under `$PDK_ROOT`. The Python scripts use numpy, scipy and pytest in `.venv`, which the Makefile makes from `python3` when it is missing.

The two commands below set up and run the main job and the tests.

```
make typical     # builds, then writes and reads the checkerboard and its inverse at tt
make test        # Python tests, then signoff run on each configuration in signoff/
```

`make corners` runs the critical path at every corner. `make layout` draws the data column and the replica column with Magic into build/layout, `make lvs` checks them (DRC and LVS through signoff/sram16x16_core.toml) and `make pex` extracts them; signoff/sram16x16.toml then simulates the extracted cells in every bench. `make layout-plot` redraws doc/core_layout.png. `make margin`, `make model-check` and `make datasheet` belong to later work and stop with a message.

## 5 Contents

The project is laid out as below.

| Path | Contents |
|------|----------|
| cells/ | One SPICE subcircuit a block: bitcell, precharge, write_driver, sense_amp, column, dummy_bitline_driver, replica_column, control, row_decoder, gates, and the array, core and macro tops |
| cells/sram_ctrl_cosim.sp | The sequencer in d_cosim with kit output buffers |
| rtl/ | The sequencer and its d_cosim wrapper, and the make rules that build both forms |
| layout/ | The Magic Tcl script of the drawn core (bit cell, column, replica column) and its plot script |
| benches/ | ngspice decks of the benches in signoff/sram16x16.toml and signoff/sram16x16_core.toml |
| scripts/ | Stimulus and initial states, read checks, the TCRIT bisection, the synthesized netlist writer and the run-time report |
| tests/ | pytest tests of the scripts and the planted faults |
| signoff/ | The two configurations, the locked limits and the pending list |
| doc/ | Design notes, the design review table and the plot of the drawn core |
