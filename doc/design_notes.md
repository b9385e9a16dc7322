# sram16x16 design notes

Each design failure met while building the first cut is kept here with its symptom, cause and fix. Figures name the run that showed them; every run was on the schematic.

## 1 Circuits

**Precharge still on as the wordline rose.**
Symptom: in the first core run at tt, pre_n rose 70 ps after wl15 at the start of a write, and wen rose 170 ps after the wordline, so the selected cell pulled bl down before the write driver took over.
Cause: pre_n and wen were derived from wlen, which rose together with the wordline.
Fix: the wordline path now waits for the lead chain, and wen is taken from the middle of that chain, so precharge is off and wen is high before the wordline rises.

**Split set by gate delays rather than by the dummy bitline.**
Symptom: with a lead of four inverters the wordline-to-sae interval was 194 ps and the bitline crossed vdd/2 before sae (split above 1 V at tt). With ten inverters the split at tt was 63 mV, and at fs sae fired 5 ps before the wordline (split 1 mV).
Cause: the bitline falls at about 8 mV/ps at tt, so one inverter delay of the lead is worth about 200 mV of split, and the lead and the fixed delay F are made of different gates. The wordline path rises through two heavily loaded PMOS stages, so its delay moves with the PMOS corner while the lead chain did not.
Fix, partly: the lead chain is six inverters with strong NMOS and weak PMOS, so its delay follows the PMOS corner like the wordline path. The attempts below were each run as split at the five corners without mismatch (nominal split in mV).

The attempts on the lead chain are listed in the table below.

| Lead chain | tt | ss | ff | sf | fs |
|------------|----|----|----|----|----|
| 10 inverters 0.42/0.84 | 63 | 44 | 138 | 309 | 1 |
| 8 inverters 0.42/1.68 | 321 | 369 | 506 | 951 | 49 |
| 6 inverters 0.84/0.42 | 356 | 126 | 628 | 78 | 276 |
| 6 inverters 0.84/0.42, 2 fF trim, isolation 1.68 um | 268 | 155 | 532 | 58 | 205 |

The last row is the design. The spread across corners is still too large for the split ratio goal (largest mean over smallest at most 2), and the mismatch sigma of 50 to 90 mV keeps the split margin goals out of reach, so both stay in signoff/pending. At sf 2 of 40 samples fired sae before the wordline rose.

**Mode 01 ratio just above its limit.**
Symptom: early_split_ratio measured 0.719 against at most 0.70 in the full run after the isolation change.
Cause: the part of the wordline-to-sae interval that is not the dummy bitline delay does not halve in mode 01.
Fix: a 2 fF trim on the lead chain shortens that part, and test_modes measured 0.601 at tt.

**Reads inverted at ss and sf.**
Symptom: the first whole run of critical_path read 0 of 32 bits at ss and sf, each read returning the data of the read before. At ss the bitlines had split by 134 mV when sae rose, while the latch nodes inside the sense amplifier had moved by 1 mV.
Cause: minimum isolation devices (0.42 um) could not carry a bitline falling at several mV/ps onto the latch nodes in the 70 ps between wordline and sae at -40 C, so the latch decided on its own imbalance.
Fix: isolation devices of 1.68 um, and the sae driver doubled for the extra gate load. critical_path then read 32 of 32 bits at all five corners.

**Read energy above the limit.**
Symptom: read_energy at tt measured 4.25 pJ against 3 pJ, and 4.31 pJ in the signoff run of this revision.
Cause: the sense amplifiers cost about 80 to 130 fJ per column per read and the sae line drives 32 isolation gates, while the sequencer takes only 0.16 pJ (a run with the sequencer on its own supply). The mode-00 split of about 360 mV at tt also lets the bitlines swing further than needed.
Fix, partly: the input pair went from 4.0 to 3.0 um (offset sigma 5.8 mV over 40 samples at tt), which saved about 0.2 pJ. The row stays in signoff/pending with its figure.

## 2 Simulation

**Operating point took six minutes.**
Symptom: the first typical run took 21 minutes of CPU, of which about six went to the operating point ("dynamic gmin stepping failed", then true gmin stepping).
Cause: every bit cell and latch of the macro sits at its metastable point in a DC solution, with both sides near 0.8 V.
Fix: the macro benches skip the operating point (uic) and set both nodes of every cell, dummy cell and output latch by .ic from scripts/gen_array_init.py. The same 40 ns run went from 8.7 minutes to 1.7 minutes.

**Reads returned 0xFFFF.**
Symptom: after the change above, test_modes read 40 of 80 bits and every dout stayed at 1.
Cause: only q was set by .ic. With uic, qb started at 0 V, so each cell raced to a state of its own.
Fix: both q and qb (and hold and hold_b) are set.

**Sparse solver slow on the whole macro.**
Symptom: 129 s of transient analysis for 40 ns of typical.
Cause: the default sparse solver on a matrix of about 2500 devices.
Fix: `.option klu` through the configuration's [spice] options, 77 s for the same run.

**d_cosim aborts on long steps.**
Symptom: "Timestep too small" at the stop time of a run with the co-simulated sequencer.
Cause: d_cosim's step truncation fails when the simulator takes a long step.
Fix: every bench with the co-simulated sequencer gives tran a maximum step of 50 ps.

## 3 Sequencer

**Latches lost their reset in synthesis.**
Symptom: yosys mapped the latches to 24 plain latches with AND and OR gates in front.
Cause: read_slang lowers always_latch as a combinational process and folds rst_n into the data and enable, which races when rst_n rises while the latches are closed.
Fix: scripts/synth_sequencer.tcl reads the RTL with read_verilog -sv and asserts 24 reset latches (dlrtp).

**write_spice gave no supply pins.**
Symptom: the netlist from write_spice guessed the kit's pin order and left out the supplies.
Cause: write_spice has no view of the kit's SPICE port order.
Fix: yosys writes JSON, and scripts/sequencer_netlist.py writes the netlist with the port order taken from the kit's SPICE library.

**The din latch enable is slow in the synthesized netlist.**
Symptom: pre_n falling to din_l took 1.16 ns at tt, against 0.56 ns for addr_l.
Cause: one nor4bb_1 drives all 16 din latch enables.
Fix: none yet. It lies inside the clock low time at 100 MHz. A fanout limit in the flow will buffer it.

## 4 Sense amplifier

**Offset with no mismatch.**
Symptom: 31 mV of offset in a run without mismatch, and some bisection steps still unresolved after 1.5 ns.
Cause: the output SR latch was made of NAND gates driven straight from the latch nodes, so their load depended on the held state.
Fix: two equal inverters sense the latch nodes and drive sae-gated set and reset stacks. The nominal offset is 0.08 mV.

**Slow regeneration.**
Symptom: resolution took 500 to 600 ps and the winning node stalled near 0.8 V.
Cause: the load PMOS pair (1.0/0.5) was too weak against the input pair.
Fix: load pair 1.0/0.15 and input pair length 0.3 um. Resolution is about 140 ps at tt.

**Offset bench lost samples at ss.**
Symptom: 17 of 40 ss samples printed no offset.
Cause: the last bisection steps sit within a fraction of a millivolt of the offset and were still regenerating when sampled.
Fix: sae is held high for 2 ns, and a split below half of vdd is decided by its sign.

**Comparisons in the control language.**
Symptom: comparisons gave wrong results and files named like `0.9*rail` appeared in the run folder.
Cause: ngspice reads `>` in a let line as output redirection.
Fix: `gt` and `lt` are used.

## 5 Write critical time

**Start-up file ignored by the shared library.**
Symptom: "No compatibility mode selected" and more than one thread per run.
Cause: libngspice does not read .spiceinit from SPICE_USERINIT_DIR.
Fix: scripts/ngshared.py replays the start-up lines as commands and forces one thread.

**Cell flips back near the boundary.**
Symptom: with a 125 to 130 ps wlen pulse, q crossed vdd/2 and then returned.
Cause: the wordline falls before the other side of the cell has risen far enough.
Fix: a write counts only when q and qb both end within 20% of the rails after 0.8 ns of settling.

**Coarse step moved short pulses.**
Symptom: a 50 ps maximum step moved the wordline width of short pulses by up to 9 ps.
Cause: short pulses only partly swing the wordline, and a coarse step misplaces their crossings.
Fix: a 10 ps maximum step, within 1 ps of a 5 ps step.
