=============================
sram16x16 design review table
=============================

1 Findings
==========

The plan was reviewed before design work, and its findings were fixed in the plan. Figures in sections 1 and 2 are from the signoff run of the first cut, on the schematic, and those in sections 3 and 4 name their runs. The table below keeps each finding with the test or run that covers it in this project. Severity is as found. "Pending" means that the run exists but its row is not met yet and stands in signoff/pending.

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
     - Wordline gated at its last stage by wlen. Precharge after the dummy wordline falls. Transparent-low latches. read_energy runs the routed sequencer at transistor level.
     - read_energy at tt (pending: 5.91 pJ against 3 pJ, sequencer 0.43 pJ).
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
     - signoff/sram16x16_core.toml (kind analog): DRC, LVS and extraction of column and replica_column, the offset row on the drawn column and the planted layout fault. Every row of signoff/sram16x16.toml simulates the two extracted cells.

2 Second review
===============

A second reading of the plan found the cases below, numbered S1 to S3 here. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - S1
     - At the falling edge that ends a write, the latches reopened while the wordline was still high, so a din or address change after the hold time could reach the selected row.
     - The latches open only while clk is low and pre_n is low, and pre_n returns after the wordline and wen are down.
     - critical_path at every corner changes din for the next write during the current one and reads the row back. write_timing writes through the routed sequencer's kit cells at ss and ff with every input valid only from 1.49 ns before the edge to 0.59 ns after it, and reads the rows back (rows setup_hold_reads, setup_hold_setup and setup_hold_hold).
   * - S2
     - The corner function row had only one complete column, so 15 columns were never written or read at the corners.
     - critical_path runs the whole macro, 16 complete columns.
     - critical_path bits_correct, 32 real bits at every corner.
   * - S3
     - In a write with a long clock high time the floating dummy bitline leaks down, sets done and fires sae, and precharge returns against the write drivers.
     - The dummy bitline precharge stays on except during a read, the done latch sets only in a read, and precharge waits for wen.
     - long_write at fs with clk high for 20 us: rows long_write_sense, long_write_precharge and long_write_written.

3 First cut measured
====================

The first cut was measured after it landed, and the replica was redesigned: the dummy wordline is now driven from wlen through a copy of a row driver, and the detector ends wlen and fires sae. The cases below name the run that covers each. "CI run" is `signoff run signoff/sram16x16.toml` in the continuous-integration run of this revision, on the extracted column and replica column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The dummy bitline crossed the detector threshold 260 ps before the wordline rose, so sae followed two racing gate chains. Split means 56 to 512 mV, ratio 9.17, sigmas 46 to 84 mV.
     - critical
     - Dummy wordline from wlen through a copy of a row driver, lead chain removed, LVT detector driving the sae gate.
     - split at every corner with 40 samples, printing T, t_d, t_ratio and the skew (CI run). The split ratio is still about 2.0 and stands in signoff/pending.
   * - C2
     - The split was read at 50% of sae, where the latch already pulls the bitlines.
     - critical
     - split_mv is read at 25% of sae, split_half_mv at 50% is printed beside it.
     - split and test_modes (CI run).
   * - C3
     - The wordline stayed up 285 ps and the bitlines fell to 0.1 V (4.31 pJ).
     - critical
     - Pass gate 1.0 um, detector ends wlen, sense amplifier resized.
     - read_energy at tt with its breakdown by supply branch (CI run). Not met, in signoff/pending with three attempts in doc/design_notes.md.
   * - C4
     - The kit's sf is fast NMOS and slow PMOS, so the locked write row at sf is the easy corner.
     - major
     - A project row holds TCRIT at fs, 1.62 V, -40 C.
     - tcrit at fs, -40 C, 40 samples, rows write_tcrit_fs and write_every_sample_fs (CI run).
   * - C5
     - `make typical` stopped in a fresh clone at a missing .venv, and typical took 15.6 minutes.
     - major
     - The Makefile makes .venv. typical uses a 250 ps maximum step and vntol of 100 uV (8% less CPU).
     - A fresh clone's `make typical` and the bench times that .ci/run prints (CI run).

4 Review of the third version
=============================

The third version of the plan was reviewed again by reading and arithmetic. The findings and the runs that cover them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - With T at least 2 t_d the wordline stays up about 0.5 ns and the bitlines and dummy bitline cost 2.6 pJ at 145 uA.
     - critical
     - Pass gate lengthened to 1.0 um (51 uA at tt), breakdown by supply branch.
     - read_energy at tt (CI run). Not met: the wordline stays up about 930 ps, see doc/design_notes.md section 7.
   * - R11
     - With 2N units in mode 01 the early ratio reaches 0.67 to 0.8.
     - critical
     - Mode 01 enables 3N units (six in all, N = 2).
     - test_modes at tt prints split_00_mv and early_ratio (CI run).
   * - R12
     - A reset in a write clears the address latches while wlen is high, and row 0 can be written.
     - major
     - rst_n gates the clock buffer in control, so wlen, wen and sae fall.
     - reset_write at tt, row reset_write_reads (CI run).
   * - R13
     - At sf T falls toward 1.5 t_d.
     - minor
     - T and t_d are printed at every corner.
     - split prints t_ps, t_d_ps and t_ratio at every corner (CI run).
   * - R14
     - The dummy wordline carries the units' pass gates as well as a wordline's load, and lags.
     - minor
     - The dummy wordline load counts the six units' pass gates as 12 cell gates and adds 20.
     - split and critical_path print skew_ps, the dummy wordline's 50% time less the wordline's (CI run).

5 Sequencer and model measured
==============================

The cases below were found in runs of the sequencer, its flow and the model bench, and the fixes changed the sequencer's latch enables and the model's parameters. "CI run" has the meaning of section 3.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - Write at ss with cs, we and din valid only from 1.5 ns before the edge: the din latches, opened by one gate of cs, we, clk and pre_n driving 16 enables, opened 0.1 ns before the edge, and 16 of 64 bits read back.
     - The din latches share the enable of the control and address latches, and the test modes are decoded ahead of their latches.
     - write_timing at ss and ff, 64 of 64 bits (CI run). The flow's setup slack at the slow corner (flow_setup_slack).
   * - Q2
     - The stock clock tree put two clkbuf_16 levels and two delay buffers under each latch enable, so the latches closed 1.7 ns after clk against a 0.6 ns hold (hold slack -0.76 ns).
     - The clock tree is built for pre_n alone, and the outputs have no port buffers.
     - flow_hold_slack and flow_setup_slack with a 5% derate at the slow and fast corners (CI run).
   * - Q3
     - The transistor benches ran the yosys netlist, whose enable gates drive up to 24 latches unsized.
     - make build converts the routed netlist, hold buffers included, to SPICE.
     - read_energy and write_timing simulate the routed netlist (CI run).
   * - Q4
     - The first model bench took C_DBL from the measured replica delay, so its T equalled the transistors' T by construction and a fault in the unit enables moved the model with it.
     - C_BL, C_DBL and the unit current come from their own block runs (ramps with every wordline or unit off, and a DC sweep of the units), and the units' current follows the dummy wordline's rise.
     - model_agreement at every corner, and the planted fault on the en2 gate, which the row must fail (CI run).
   * - Q5
     - Inputs moving while the latches were open: two input groups in one analog step made d_cosim drop the first group's outputs.
     - Each input change ends a step, and the model's delay is 1 ps.
     - cosim_window at every corner.

6 Read ended at detect
======================

The findings below come from the fourth version of the plan and its review, which measured the landed design and reviewed the new read ending against its budgets. They were fixed in the design as listed. "make test run" means `make test` on commit 2fd4d4d, with the extracted column and replica column and 40 samples where a row has them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - E1
     - Read at tt: the wordline stayed up 922 ps, about 450 ps of it after detect, and the bitlines fell to 0.58 V.
     - detect fires sae, and a second, matched detector (stop) drops wlen through one NOR2, so the wordline falls through three stages. The row gates' PMOS and the row inverters' NMOS were enlarged for the fall.
     - split row wordline_after_sense, at most 150 ps at tt in every sample (105 ps worst), and split prints wl_after_sae_ps and wl_low_after_sae_ps at every corner. read_energy splits the bitline branch at sae's fall (0.60 and 0.65 pJ).
   * - E3
     - Read at tt and sf: the dummy bitline fell to ground and to -0.19 and -0.37 V when dwl fell.
     - detect removes the units' enables, so the dummy bitline stops near the detectors' threshold.
     - split row dummy_bitline_low, at least -0.05 V at every corner in every sample (0.473 V worst, at sf).
   * - E4
     - Split ratio: the detector tripped in the dummy bitline's slow tail, at 0.30 of vdd at sf and 0.48 at fs.
     - Two detectors of 8.4/0.35 um LVT PMOS over 0.84/0.15 um LVT NMOS, tripping at 0.375 to 0.646 of vdd. The level of at least 0.45 is not reached at ss and sf.
     - split row detect_level at every corner (pending at ss and sf, attempts in doc/design_notes.md section 7), stretch row split_at_detect, and the split ratio goal (1.758).
   * - E5
     - The dummy wordline carried 20 dummy gates besides the units' pass gates.
     - The dummy gates were removed and the wire scaled to the units' share. The driver is sized for mode 01, where every unit's pass gate forms a channel.
     - read_energy decoder branch (0.54 pJ against 0.73), stretch row dummy_wordline_skew at every corner (42 to 81 ps lead), and early_split_ratio (0.629).
   * - E6
     - The pass gate was lengthened for read current alone, and the wordlines gained about 100 fF each.
     - The pass gate stays at 1.0 um, weighed with the wordline charge, the bitline slope and T (doc/design_notes.md section 14). No shorter gate was simulated.
     - read_energy breakdown, write_tcrit at sf and write_tcrit_fs at fs -40 C (0.073 and 0.088, 40 samples).
   * - E8
     - Read at ss: the wordline rose 1.44 ns after the clock edge, since pre_n was released through six stages.
     - pre_n is released through two stages (pending_n and the pre_n NAND3 with a 5.04 um PMOS), and wlen still waits for pre_n to pass vdd - \|Vtp\|.
     - critical_path prints stage_pre_ns, stage_wlen_ns, stage_wl_ns and stage_sae_ns at every corner, and row precharge_release, at least 0 ps at every corner (254 ps worst, at ff). Wordline at 1.36 ns at ss.
   * - V4
     - A dummy bitline parked near mid-rail held the detector's NMOS on for the rest of clk high.
     - Both detectors stand on one foot device gated by done_n.
     - read_energy branch of the dummy bitline and detectors (0.39 pJ at tt).
   * - V5
     - t_d was 158 ps at tt, and T had to stay at least 2 t_d.
     - The sae gate's NMOS is 5.04 um and the sae driver's PMOS 16.8 um.
     - split rows sense_delay_tt (at most 100 ps, 96.5 ps worst), sense_delay_slow (at most 170 ps at ss and sf, 135.9 ps worst) and replica_over_sense_delay (at least 2.0 at every corner, 3.37 worst).

7 Gate-input sense latch
========================

The findings below come from the fifth version of the plan and its review. They were fixed in the design as listed, or stay open where the table says so. "CI run" means the continuous-integration run of commit 4feb46f in a fresh clone, with the extracted column and replica column and 40 samples where a row has them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - E2
     - Read at tt: the sense amplifiers' latch nodes swung rail to rail and were charged again through the bitlines when the isolation devices reopened.
     - The bitlines drive the gates of the input pair only, and the latch's outputs are precharged by two pmos on sae.
     - read_energy prints the bitline charge after sae falls (-0.13 pJ in the CI run, against 0.65 pJ before), and sense_offset on the drawn column at tt, ss and ff (6.99, 6.46 and 6.91 mV).
   * - V1
     - Read at tt: any latch node restored through the bitlines costs 0.45 to 0.52 pJ at the offset's input pair area.
     - As E2. The comparison with the present latch cut to the same area is in doc/design_notes.md section 15.
     - read_energy lines in the CI run; the scratch column comparison in doc/design_notes.md section 15.
   * - V2
     - Read at tt: the sae line carried 5.54 fF of amplifier gate and 4.05 fF of drawn wire a column.
     - sae reaches only the tail and two precharge gates. The drawn column carries 7.3 fF of sae wire on two side lanes, more than before, because a single lane raised the offset sigma to 10.5 mV. Open.
     - read_energy sae line (0.67 pJ in the CI run, 0.59 pJ before) and stretch row sense_kickback; doc/design_notes.md section 9.
   * - F2
     - Read at tt: the output latch's ratioed keeper fought set and reset in every read.
     - A static latch of two NOR2 gates set and reset by the flags, on its own supply pin.
     - read_energy output latch line (0.34 pJ in the CI run), and every read row (function_typical, function_corners, test_mode_reads, reset_write_reads).
   * - F5
     - CI took 94.6 to 329 one-thread minutes, near CI's limit on a two-core machine.
     - The tcrit search starts near the expected width on the bisection's grid, and critical_path and the full tcrit pulse run at longer maximum steps. The split bench was not changed, and the target of half is not met.
     - bench_times in the CI run (155.9 one-thread minutes against 155.4 for commit 9e7fe9d on the same machine, both under load).
   * - G1
     - Read at tt: the gate-input latch pays the input pair's channel charge in every read, about 0.39 pJ, unless its flags cut the tail.
     - The flags cut the tail through a NOR2 and a series device. The cut keeps the winning side's internal node from draining while sae stays high (56.3 against 69.7 fJ a column on the scratch column deck). On the drawn column the latch line is 1.50 pJ, over its 0.40 pJ. Open.
     - read_energy latch line in the CI run; doc/design_notes.md section 15.
   * - G3
     - Read at tt: the sae budget left no room for four latch precharge gates, and pre_n carried about 80 fF.
     - The internal nodes are precharged through the latch nmos from the outputs, so sae carries two precharge gates and the tail. pre_n was not changed.
     - read_energy sae and pre_n lines (0.67 and 0.33 pJ in the CI run).
   * - O1
     - Read at fs with the bitlines floating: offset sigma 9.83 mV over 120 samples.
     - Latch nmos 1.68/0.15 and input pair 3.3/0.5.
     - sense_offset_read and sense_offset_read_corners at every corner.
