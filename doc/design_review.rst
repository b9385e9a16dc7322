=============================
sram16x16 design review table
=============================

1 Findings
==========

The plan was reviewed before design work, and its findings were fixed in the plan. Figures are from the signoff run of this revision, on the schematic. The table below keeps each finding with the test or run that covers it in this project. Severity is as found. "Pending" means that the run exists but its row is not met yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Mode 01 at tt: sae waits for the dummy bitline delay T plus the fixed delay F, so halving T barely changes the split.
     - critical
     - The dummy row is launched from the clock buffer, and the wordline waits for a lead chain of about F. N = 2.
     - test_modes (early_split_ratio 0.601 at tt) and split at every corner with 40 samples (pending: split ratio and margins).
   * - R2
     - Read at tt: the wordline ended only through the decoder, the precharge fed the selected cells, and flip-flops in the sequencer cost about 1.2 pJ.
     - critical
     - Wordline gated at its last stage by wlen. Precharge after the dummy wordline falls. Transparent-low latches, din latches open only for writes. read_energy runs the synthesized sequencer at transistor level.
     - read_energy at tt (pending: 4.31 pJ against 3 pJ).
   * - R3
     - Read at ss: a flip-flop, clock tree and a decode started at the edge put the access time at 3.6 to 4.8 ns.
     - critical
     - Access launched from the clock pin through a transistor clock buffer, address decoded while clk is low.
     - critical_path at every corner prints the wlen, wordline and sae times from the clock edge and the access time.
   * - R4
     - Precharge followed wlen, so the equalizer could short the sense inputs before isolation, and in writes precharge came back before the wordline and wen fell.
     - major
     - Precharge returns after the dummy wordline and wlen fall, after wen falls, and after sae passes vdd - |Vtp|.
     - critical_path rows order_wordline and order_sense, zero or more at every corner.
   * - R5
     - Split and test-mode benches with one column put the load of one column on the wordline, dummy wordline and sae.
     - major
     - split carries the other 15 columns as loads (row 15 cell, sense amplifier, precharge, write driver). test_modes runs the whole macro.
     - Goals on the wordline and sae times of split against critical_path at tt and ss, within 10 ps (1.0 and 0.5 ps at tt, 4.6 and 1.1 ps at ss).
   * - R6
     - TCRIT with a fresh ngspice run per bisection step costs 30 to 80 CPU minutes.
     - major
     - One ngspice session per sample through the shared library, 7 steps in each direction.
     - The CPU time of each bench, printed by .ci/run from the run's report.
   * - R7
     - With N = 1, mode 10 equals mode 00, and no row reads modes 10 or 11.
     - minor
     - N = 2. test_modes prints late_ratio and reads in mode 11.
     - test_modes rows late_split_ratio (1.87 at tt) and test_mode_reads (80 bits, two of the reads in mode 11).
   * - R8
     - A read right after a write of opposite data at ss with a short clock low time.
     - minor
     - Precharge sized for a full-swing bitline at ss. Duty cycle 45 to 55%.
     - critical_path at every corner reads row 15 right after writing the opposite data to row 14.
   * - R9
     - Kind models has no DRC, LVS or extraction, so a drawn core would be judged as a schematic.
     - major
     - Column and replica get layout keys and an analog configuration once drawn.
     - Not built yet. The drawn core is listed in signoff/pending.

2 Second review
===============

A second reading of the plan found the cases below. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - C1
     - At the falling edge that ends a write, the latches reopened while the wordline was still high, so a din or address change after the hold time could reach the selected row.
     - The latches open only while clk is low and pre_n is low, and pre_n returns after the wordline and wen are down.
     - critical_path at every corner changes din for the next write during the current one and reads the row back. Writes through the synthesized sequencer at ss and ff with minimum setup and hold are not built yet and are listed in signoff/pending.
   * - C2
     - The corner function row had only one complete column, so 15 columns were never written or read at the corners.
     - critical_path runs the whole macro, 16 complete columns.
     - critical_path bits_correct, 32 real bits at every corner.
   * - C3
     - In a write with a long clock high time the floating dummy bitline leaks down, sets done and fires sae, and precharge returns against the write drivers.
     - The dummy bitline precharge stays on except during a read, the done latch sets only in a read, and precharge waits for wen.
     - long_write at fs with clk high for 20 us: rows long_write_sense, long_write_precharge and long_write_written.
