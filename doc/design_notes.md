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

## 6 Replica timed from wlen

The second design drives the dummy wordline from wlen through a copy of a row driver, so the dummy bitline and the data bitlines start to fall together. The notes below were met while building it. Each figure names its run: "split, nominal" means `signoff sim signoff/sram16x16.toml split --samples 0` at the five corners, on the schematic unless it says extracted.

**Split above 1.3 V at tt with the first sizes.**
Symptom: with a 0.42/0.6 um pass gate and a 16 fF gate capacitor on dbl, the first run gave T = 764 ps, t_d = 168 ps and a split of 1771 mV at tt (split, nominal).
Cause: the capacitor made T three times longer than needed, and wlen rose through a NOR2 with a weak series PMOS (300 ps edge).
Fix: a smaller capacitor, and wlen driven by a NAND4 and a large inverter.

**Detector tripped in the tail of the dummy bitline.**
Symptom: with a three-stage detector (small first inverter), detect rose 110 to 160 ps after dbl crossed vdd/2, when dbl was already at 0.16 V at ss and 0.43 V at fs (split, nominal).
Cause: the dummy bitline slows sharply below about 0.3 vdd, where the units' pass gates leave saturation, and the first inverter's output rises through a PMOS with little overdrive at 1.62 V and -40 C. A gate delay there moves the detection point by hundreds of millivolts, and more at sf and ss than at fs.
Fix: the detector is one inverter of low-threshold devices (LVT, 0.84/0.15 and 2.52/0.35), and it drives the sae gate and the done latch directly, so only two stages lie between it and sae. dbl at detection went to 0.50 to 0.77 V over the corners (extracted).

**Disabled units took charge from the dummy bitline.**
Symptom: all five corners' dummy bitlines dropped together in the first 100 ps, and T at fs was close to T at sf although the cell current at fs is half (split, nominal).
Cause: the internal node of each disabled unit was cleared to 0 V before the read, and its pass gate, which opens with dwl, shared that node with dbl. The step is a fixed share of vdd, not a current.
Fix: a disabled unit's internal node is charged to vdd between reads (two series PMOS, gated by its enable and by rd_pre_n), so it takes no charge as the read starts.

**Long pass gate did not lower the split.**
Symptom: lengthening the pass gate from 0.6 to 1.5 um lowered the cell current from 72 to 35 uA but the split at tt only from 1262 to 865 mV (split, nominal, schematic, LVT detector).
Cause: the units' pass gates are as long as the cell's, and their channel charge is a large part of the dummy bitline's capacitance, so T grows with the length as fast as the current falls.
Fix: none at that level. The length was set at 1.0 um, where the wordline load (about 120 fF) and the bitline current (51 uA at tt) balance. The extracted layout adds about 18 fF to each bitline, which brought the split at tt to 718 mV.

**NMOS-heavy detector.**
Symptom: a detector with an 8.4/0.15 NMOS and a 0.42/0.5 PMOS, chosen because its static threshold moves least between sf and fs (0.310 and 0.340 of vdd in a DC sweep), detected only at 0.03 V at tt and never at ss, sf and fs (split, nominal).
Cause: its threshold lies in the slow tail of the dummy bitline.
Fix: reverted to the LVT inverter.

**Wordline up too long, read energy above the limit.**
Symptom: read_energy at tt gave 5.68 pJ with the extracted column and replica column, with the bitlines 1.73 pJ, the sense amplifiers and outputs 1.23 pJ, the decoder 0.74 pJ, control 0.64 pJ, the sae line 0.58 pJ, the dummy bitline 0.31 pJ, the pre_n line 0.28 pJ and the sequencer 0.18 pJ (read_energy at tt in the CI run of commit ab0ffac, each block on its own supply branch).
Cause: the wordline stays up about 930 ps, of which T is about 480 ps, so the bitlines fall to about 0.6 V. About 0.8 pJ of the bitline branch is drawn after sae falls, when the isolation devices reconnect each amplifier's low latch node to its precharged bitline. The 1.0 um pass gates put about 120 fF on each wordline and on the dummy wordline.
Fix, partly: see the attempts in section 7. The row stays in signoff/pending.

## 7 Attempts on the unmet rows

Each attempt on a row that is still missed is listed below with its change and its figures.

The attempts on the split ratio (largest over smallest mean split, at most 2.0) are listed below.

| Attempt | Change | Splits tt, ss, ff, sf, fs (mV) | Ratio | Run |
|---------|--------|--------------------------------|-------|-----|
| 1 | First cut, lead chain from the clock buffer | 264.8, 135.5, 511.8, 55.8, 210.1 | 9.17 | signoff run of the first cut, 40 samples, schematic |
| 2 | Dummy wordline from wlen, three-stage detector, pass gate 1.0 um | 1177, 1421, 1535, 1515, 706 | 2.17 | split, nominal, schematic |
| 3 | LVT single-stage detector driving sae, pass gate 1.0 um, 2.0/1.0 capacitor | 718, 785, 934, 967, 478 | 2.02 | split, nominal, extracted |
| 4 | As 3 with a 4.0/1.0 capacitor | 830, 905, 1082, 1095, 551 | 1.99 | split, nominal, extracted |
| 5 | As 3 with wlen dropped by a NOR2 on detect and stronger row gates | 813, 904, 1048, 1103, 536 | 2.06 | split, nominal, extracted |

Attempt 3 is the design. With 40 samples at each corner it gives means of 730.2, 801.1, 952.5, 983.1 and 480.6 mV and a ratio of 2.045 (split in the CI run of commit ab0ffac). Attempt 4 met the ratio by 0.5% on nominal runs but costs read energy, and was not kept. The remaining spread comes from the detector: its threshold is 0.43 of vdd at sf and 0.64 at fs (DC sweep of the first cut's PMOS-heavy inverter; 0.42 and 0.52 for the LVT inverter), because the kit's sf and fs corners skew NMOS against PMOS, and the sae path rises through PMOS, which is slowest at sf.

The attempts on read energy (at most 3.0 pJ at tt) are listed below.

| Attempt | Change | Energy (pJ) | Run |
|---------|--------|-------------|-----|
| 1 | First cut | 4.31 | signoff run of the first cut, schematic |
| 2 | Replica from wlen, pass gate 1.0 um, sense amplifier resized (isolation 1.26 um, output driver halved), sae, pre_n and wlen drivers halved | 4.36 schematic, 5.68 extracted | read_energy at tt |
| 3 | As 2 with wlen dropped by a NOR2 on detect and row gates with 1.68 um PMOS | 5.67 extracted | read_energy at tt |
| 4 | Read ended at detect (section 14): stop drops wlen through one NOR2, detect removes the enables, dummy wordline load cut to the units, two-stage precharge release. Aimed at the bitline and wordline lines (E1, E3, E5) | 5.77 extracted: bitlines 1.25 (1.72 before), decoder 0.54 (0.73), control 0.95 (0.65), dummy bitline and detectors 0.39 (0.31) | read_energy at tt, make test on commit 2fd4d4d |
| 5 | Gate-input sense latch with tail cut, static output latch, sae driver at 16.8 um (section 15). Aimed at the bitline restore, output latch and sae lines (E2, F2, G1) | 6.04 extracted: bitlines 0.63 (0.76 before and -0.13 after sae falls), latch and flags 1.50, output latch 0.34, dout 0.21, sae 0.67; 4.33 with the schematic column | read_energy at tt, continuous-integration run of commit 4feb46f |

Attempt 4 is the design. The bitline and decoder lines fell by 0.66 pJ, and control rose by 0.30 pJ. Its larger gates (the wlen NOR2, the row gates' 2.52 um PMOS on wlen, and the sae gate sized for t_d) are the likely cause, but they were not measured one by one. Before attempt 4, meeting the row needed a shorter wordline time than the replica allows while its T stays several times t_d, and a sense amplifier whose latch nodes are not restored through the bitlines.

In the CI run of commit f016366 the split bench reads at the first edge after reset (section 10), which gives means of 729.9, 802.4, 953.2, 986.1 and 478.3 mV and a ratio of 2.062, and read_energy runs the routed sequencer (section 12), which gives 5.91 pJ with the sequencer at 0.43 pJ in place of 0.18 pJ. Neither change is an attempt on its row.

The fourth design (section 14) ends the read at detect. Its attempts on the split ratio and on the dummy bitline's level at detect (at least 0.45 of vdd at every corner) are listed below, each with the cause it aimed at. The figures come from split, nominal, unless a row says 40 samples, and the level is the dummy bitline over vdd when detect reaches 50%.

| Attempt | Change | Aimed at | Splits tt, ss, ff, sf, fs (mV) | Level tt, ss, ff, sf, fs | Ratio |
|---------|--------|----------|--------------------------------|--------------------------|-------|
| 6 | One footed LVT detector, 5.04/0.35 over 0.42/0.15 um, ending wlen and the enables | Wordline and dummy bitline after detect (E1, E3) | 356, 405, 450, 435, 255 | 0.33, 0.27, 0.32, 0.25, 0.42 | 1.76 |
| 7 | Two detectors, detect and stop, each 2.52/0.35 over 0.42/0.15 um | Load on detect | 297, 337, 368, 344, 217 | 0.36, 0.29, 0.34, 0.27, 0.46 | 1.70 |
| 8 | detect 3.78 um and stop 5.04 um PMOS | PMOS delay at sf | 299, 334, 371, 339, 220 | 0.41, 0.34, 0.40, 0.31, 0.54 | 1.69 |
| 9 | Both 10.08/0.35 over 0.84/0.15 um | PMOS delay at sf | 334, 363, 418, 373, 242 | 0.52, 0.43, 0.52, 0.39, 0.67 | 1.73 |
| 10 | Both 8.4/0.35 over 0.84/0.15 um, faster wordline fall | Wordline after sae | 316, 346, 395, 344, 234 (40 samples) | 0.50, 0.41, 0.49, 0.37, 0.64 (40 samples) | 1.69 |
| 11 | As 10 with the dummy row driver sized for mode 01, the enables on detect, and the replica column drawn and extracted (the design) | Mode-01 ratio, wordline after sae | 432.7, 437.7, 524.7, 495.1, 298.5 (40 samples, make test on commit 2fd4d4d) | 0.499, 0.412, 0.488, 0.375, 0.646 (40 samples) | 1.758 |

Other detector forms were run on a scratch deck that is not in the repository: the replica column alone, its dummy wordline driven by the waveform that the split bench recorded at each corner, and detect and stop loaded as in the macro. It gave the split bench's levels within 0.015 for the detector of attempt 8. The forms are listed below.

| Form | Aimed at | Level tt, ss, ff, sf, fs |
|------|----------|--------------------------|
| Dynamic, LVT PMOS 10.08/0.35 um charging a node cleared before the read, no NMOS | NMOS share of the trip point | 0.57, 0.45, 0.57, 0.41, 0.78 |
| NMOS-heavy, LVT 2.52/0.15 um under LVT 1.0/0.35 um | PMOS threshold shifts | 0.28, 0.23, 0.28, 0.23, 0.32 |
| Common-gate NMOS 1.0/0.15 um (gate at vdd, source on dbl) into a PMOS-heavy inverter | PMOS delay at sf | 0.33, 0.27, 0.33, 0.27, 0.33 |
| Standard-threshold PMOS 5.04/0.15 um over LVT 0.42/0.15 um | PMOS delay at sf | 0.37, 0.26, 0.36, 0.25, 0.48 |
| LVT PMOS 20.16/0.35 um over 1.68/0.15 um | PMOS delay at sf | 0.57, 0.49, 0.56, 0.45, no detect edge at fs |

Every form that rises through a PMOS keeps sf about 0.25 of vdd below fs, and the NMOS forms trip in the dummy bitline's slow tail or follow it down. The level row stays in signoff/pending at 0.375 of vdd at sf. Attempt 11, the design, meets the split ratio at 1.758 with every split margin goal (make test on commit 2fd4d4d).

## 8 Sense amplifier for the longer window

**Minimum isolation devices decided wrongly.**
Symptom: with 0.42 um isolation devices a scratch bench at ss decided wrongly, with the latch nodes still recovering from the previous decision 1.2 ns later, and the latch followed a falling bitline with a gain of only 0.53.
Cause: the isolation devices restore the latch nodes between reads as well as pass the split.
Fix: 1.26 um, down from 1.68 um. The load pair went to 0.42/0.15 and the input pair to 3.3/0.3. The offset sigma of 40 samples is 6.38, 6.32 and 6.26 mV at tt, ss and ff (sense_offset on the schematic column), and the amplifier's gate load on sae fell from 6.63 to 5.54 fF.

**Slow read of a 0.**
Symptom: at ss a read of 0 took 456 ps from sae to dout against 344 ps for a 1.
Cause: dout's fall waited for the 0.64 um keeper to charge hold_b and the large driver gates.
Fix: a skewed keeper, a smaller dout driver and flags with strong pull-ups (418 and 362 ps).

**Offset with no mismatch in the column bench.**
Symptom: the bench on the whole column gave 1.48 mV with no mismatch, with its sign following the first decision.
Cause: the bitline, pulled down by the grounded latch node through the isolation device, had not settled through the 3 kohm source before the trial.
Fix: the first decision comes earlier and leaves 1.7 ns to settle (0.08 mV).

**Samples lost at ss in the column bench.**
Symptom: 38 of 40 samples printed nothing.
Cause: trials within a fraction of a millivolt of the offset left dout short of a rail when sae fell, because regeneration is slow with the common mode near 0.7 V at -40 C.
Fix: dout is judged by its side of vdd/2, with the first-decision, run-length and two-outcome guards kept.

## 9 Drawn core

**Kit cell loaded by name.**
Symptom: 18,839 DRC errors in the first replica column.
Cause: Magic found a cell named replica_column in the kit's libraries through its search path.
Fix: the script searches only its own build folder.

**Latch-up rule in the array.**
Symptom: Magic's full rules flagged every NMOS of the array as more than 15 um from a substrate tap.
Cause: the bit cell has no tap of its own.
Fix: a tap strap row below the array and after every fourth row.

**Systematic offset after extraction.**
Symptom: the drawn column showed 20 mV of offset with no mismatch.
Cause: one sae lane on metal2 coupled 0.27 fF into one latch node and 0.09 fF into the other.
Fix: the sae lane is mirrored, the shorter latch lane is extended to match and the hold lane moved away. The offset with no mismatch is -1.48 mV (sense_offset on the extracted column, tt).

**Estimated loads against the drawn column.**
Symptom: the split bench's wordline and sae times were 49 and 82 ps earlier than critical_path's at tt once the column was extracted.
Cause: the load columns of the split bench lacked the drawn column's wire (4.05 fF on sae, 0.83 fF on each wordline, 17.7 fF on each bitline).
Fix: the load columns carry the extracted wire capacitance. Both times then agree within 7 ps at tt (split and critical_path at tt, nominal).

**Drawn gate-input sense amplifier.**
The amplifier is drawn as bands under the write driver: the precharge and load pmos, the lvt latch nmos, the flags, the input pair, the cut and tail device, the armed NOR, the output latch and the dout driver, each logic band a pmos strip over an nmos strip with its own nwell and tap. Its signals run on metal2 lanes on a 0.4 um pitch, mirrored about x = 0.95. DRC and LVS pass (signoff run of the core configuration, drc and lvs only).

**Offset of 4.1 and 9.6 mV with no mismatch after extraction.**
Symptom: the drawn column gave 4.1 mV of offset with no mismatch, and 9.6 mV once the flags were moved up next to the latch (sense_offset, nominal, extracted column, tt).
Cause: the sae rail ran below the precharge pair, 0.46 um from the metal1 line that carries out_t to the right load gate and 0.92 um from the out_c line, so sae coupled 0.74 fF into out_t and 0.57 fF into out_c (extracted netlist).
Fix: the sae rail and the precharge gates' contacts moved above the precharge pair, away from both cross lines. The offset with no mismatch is 0.39 to 0.55 mV.

**Offset sigma of 8.8 mV on the drawn column.**
Symptom: 8.76 mV at tt, 8.01 at ss and 8.72 at ff (sense_offset, 40 samples, extracted column), against 6.5 mV on the schematic.
Cause: the out lanes ran about 10 um from the latch down to the flags. A scratch run on the schematic amplifier with 2 fF added to each output moved the sigma of 16 samples at tt from 5.9 to 7.1 mV, while 2 fF on x_t and x_c moved it to 5.4 mV.
Fix: the flags were moved up next to the latch, so the out lanes are short and the x lanes pass the flags instead. The sigma is 7.69, 7.26 and 7.60 mV at tt, ss and ff (sense_offset, 40 samples, extracted column).

**Offset sigma of 10.5 mV with sae on the axis.**
Symptom: a single metal3 sae lane on the axis in place of the two metal2 side lanes cut the sae wire from 7.3 to 4.7 fF a column but raised the offset sigma at tt to 10.5 mV (sense_offset, 40 samples, extracted column).
Cause: the side lanes couple about 1.0 fF of sae into each of x_t and x_c. As sae rises they lift both internal nodes, so the input pair starts nearer saturation and its share of the decision grows against the latch nmos.
Fix: the two side lanes were kept. The column's sae wire stays at 7.3 fF, more than the 4.05 fF of the old drawing, so the sae lane is not shortened.

**Offset sigma depends on the draw.**
A second drawing of the amplifier, made alongside this one and not kept (sae contacted once on the axis, 2.22 fF of sae wire, 9.6 mV of sigma at tt), showed that 40 samples leave about 2 mV of spread in the figure. On the schematic column, samples 1 to 40 give 6.53 mV and samples 41 to 80 give 8.88 mV at tt (sense_offset, schematic column). The row uses the fixed seeds of samples 1 to 40, so the continuous-integration figures repeat exactly (6.99, 6.46 and 6.91 mV at tt, ss and ff), but the amplifier itself sits near the 8 mV limit, and a larger input pair or latch pair is the margin that a compact drawing should come with.

**Amplifier wire costs more than the latch saved.**
Symptom: read_energy at tt gave 6.04 pJ with the drawn column against 5.77 pJ before, with the latch and flags at 1.50 pJ against 0.85 pJ on the schematic column, the output latch at 0.34 pJ and sae at 0.67 pJ (read_energy at tt, extracted column and replica column).
Cause: every switching node of the drawn amplifier carries long lanes. From the extracted netlist, out_t and out_c carry 3.0 to 3.3 fF of wire, x_t and x_c 2.4 fF, one and zero 2.7 and 2.9 fF, armed 1.25 fF and sae 7.3 fF a column. The old drawing was compact around a latch that had fewer nodes.
Fix: not done. A compact drawing that keeps out, x, the flags and the output latch within a few micrometres is the next step, and the read energy row stays in signoff/pending.

## 10 Benches and run time

**Reset in a write raced the data latches.**
Symptom: in reset_write at tt, din_l cleared 52 ps before wl9 fell through 50% while wen was still high, and bl15 was pulled to 1.24 V. The cell had already flipped, so the read was right.
Cause: wen was held until the rows were low, while the sequencer clears din_l 0.46 ns after rst_n.
Fix: rst_n enters the wen gate, so wen falls at once.

**Dummy cells settle low.**
Symptom: with no initial condition the 16 dummy cells of the extracted replica column settle with q low, in 0.41 ns at tt and 2.7 ns at ss, before the first clock edge.
Cause: the extracted dummy cells have no named inner nets, so no .ic reaches them.
Fix: none needed. The dummy bitline is at vdd at every read edge, and the cells load it like unselected cells.

**TCRIT at fs is worse hot than cold.**
Symptom: tcrit at fs gave a ratio of 0.20 to 0.30 at 125 C and 0.078 to 0.086 at -40 C (4 samples each).
Cause: the 1.0 um pass gate loses more current hot than the pull-up does.
Fix: none needed, both are below 0.5. The project row holds fs at -40 C as planned, and the 125 C figure is recorded here.

**Slow typical run.**
Symptom: typical took 647 s of CPU, 74% in device evaluation, over 16,704 time points with 22% rejected.
Cause: with d_cosim in the deck ngspice forces trtol to 1, so truncation error sets 5 to 40 ps steps in every active window. The 50 ps maximum step only mattered while idle, and d_cosim needs only a step below its 300 ps delay.
Fix: typical uses a 250 ps maximum step and vntol of 100 uV, 8% less CPU, dout edges within 3.6 ps. Looser trtol or device bypass moved the sense timing by 10 to 45 ps and was not used.

**Split bench CPU.**
Symptom: split took 61 of the 118 one-thread minutes of the CI run of commit ab0ffac, about 17.7 s a sample; of a 14.4 s standalone run at tt, 9.5 s went to netlist parsing and subcircuit expansion and 7.0 s to the 13 ns transient.
Cause: the read came at the second clock edge after an idle cycle, and the 50 ps maximum step set 260 of the 412 time points while the circuit was idle.
Fix: the read comes at the first edge after reset, the run stops at 8 ns and the maximum step is 250 ps: 12.4 s of CPU a sample at tt over 40 samples (signoff sim, split, tt). The tt split mean moved from 730.2 to 729.9 mV and sigma from 21.5 to 21.9 mV. A load column cut to the front of its sense amplifier saved only 0.8 s of expansion and was not used; the expansion of the kit's device subcircuits, about 6.5 s a run, stays.

**TCRIT search and steps.**
Symptom: tcrit took 30.1 of the 155.4 one-thread minutes in the continuous-integration run of commit 9e7fe9d on this machine (made while other simulations shared its cores), with 16 transient runs a sample for two directions.
Cause: each direction bisected 0 to 4.5 ns of wlen in 7 steps from scratch, the full pulse ran at the 10 ps maximum step that short pulses need, and the operating point tried a direct Newton solve that never converges with the cells held by .ic.
Fix: the search stays on the bisection's grid of 128 widths, starts near 0.45 ns (and the second direction where the first ended), widens its stride until the boundary is bracketed and then halves, so it lands on the index that the bisection would and needs two to four trials when the start is near. The full pulse runs at a 25 ps maximum step, which moved its wordline width by at most 1.2 ps, and noopiter sends the operating point straight to gmin stepping, to the same point. These figures come from runs made while changing the bench, and the tcrit rows of the continuous-integration run of this revision are the ones to compare.

**Critical path step.**
critical_path runs at a 250 ps maximum step, below the sequencer's 300 ps output delay, in place of 50 ps. Runs made while changing the bench moved the access time by at most 3.4 ps.

## 11 Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the ranges allow, with `signoff sim signoff/sram16x16.toml critical_path split sense_offset --corner C --at ... --samples 0` on the extracted column and replica column. critical_path covers the decoder, control, both columns' writes and reads and the order margins, split covers the replica, and sense_offset the drawn column's amplifier. TCRIT was not run at the crossings. The figures are listed below.

| Crossing | Bits read | Access (ns) | Order wl, sae (ns) | Split (mV) | T, t_d (ps) | Offset, no mismatch (mV) |
|----------|-----------|-------------|--------------------|------------|-------------|--------------------------|
| ss, 125 C, 1.62 V | 32 of 32 | 2.975 | 0.415, 0.680 | 529 | 718, 241 | -1.48 |
| ff, 125 C, 1.62 V | 32 of 32 | 2.177 | 0.300, 0.473 | 589 | 581, 183 | -1.33 |
| fs, -40 C, 1.98 V | 32 of 32 | 1.605 | 0.230, 0.367 | 788 | 350, 125 | -1.48 |
| sf, 125 C, 1.62 V | 32 of 32 | 2.514 | 0.348, 0.547 | 663 | 675, 204 | -1.48 |

Every block works at the four crossings. The access time at ss and 125 C, 2.975 ns, is the longest measured and lies within 25 ps of the stretch limit of 3.0 ns, so it is kept here as a known margin rather than as a row.

## 12 Sequencer timing

**din latches opened late at ss.**
Symptom: write_timing, with every input valid only from 1.5 ns before the clock edge to 0.6 ns after it, wrote zeros at ss (16 of 64 bits read back) and worked at ff. The din latch enable rose 1.4 ns after cs and we reached the pins, 0.1 ns before the edge. The routed flow found the same path 0.24 ns late against wlen at the slow corner.
Cause: the din latches opened only for writes, through one gate of cs, we, clk and pre_n (a four-high PMOS stack in the synthesized nor4bb_1) driving 16 latch enables. A late cs or we therefore opened them late, and no sizing of that gate closes the path.
Fix: the din latches share the enable of the control and address latches, and the test modes are decoded ahead of their latches, so no gate follows a latch on the way to wlen. The flow then met setup and hold at both corners, and write_timing read 64 of 64 bits at ss and ff. The din latches now follow the din pins in reads, which costs energy only when a user drives din between writes.

**Unbuffered yosys netlist at transistor level.**
Symptom: the transistor-level benches ran the yosys netlist, whose latch enable gates drive up to 24 latches with no sizing, so their slow edges belonged to no netlist that would be built.
Cause: yosys maps the logic but never resizes or buffers, and ABC does not see the latch loads.
Fix: make build runs the OpenROAD flow and converts its routed netlist (hold buffers on the inputs included) to SPICE, and read_energy and write_timing simulate that.

**Inferred gating check on the din enable.**
Symptom: the first flow run showed -3.7 ns at a clock gating check on the din enable gate.
Cause: OpenSTA inferred a gating check where cs and we legitimately change while the latches are open.
Fix: cs and we were timed as clocks, and the check went away with the din enable gate itself (above).

**Clock tree under the latch enables.**
Symptom: hold -0.76 ns at the slow corner.
Cause: the stock clock tree synthesis put two clkbuf_16 levels and two delay buffers under each enable gate, which moved the latch closing to 1.7 ns after clk against the 0.6 ns input hold.
Fix: the tree is built for pre_n alone (CTS_ARGS), and the outputs have no port buffers, which saves about 0.25 ns on every path into wlen.

**d_cosim view lost accesses at fs.**
Symptom: with every pin valid only inside its setup and hold window and driven through a kit buf_1, the d_cosim view read 32 of 64 bits at fs (cosim_window, signoff sim at fs) and 64 at tt. At the failing edges cs_l stayed low while cs was high at the pin. The rising pins crossed 7.9 ps before the falling ones, and only the falling group reached the latch outputs. A scratch deck of the view alone, two pin groups per cycle at skews of 0 to 500 ps, lost 40 of 100 cycles at fs and 11 at tt.
Cause: d_cosim's code model queues input changes and runs the co-simulation once per analog step. With its delay (300 ps) above the maximum step (250 ps) it posts a group's outputs at once, and a second group in the same step posts again, which clears the change flags that the first posting set. Its own copy of the outputs then holds the lost values, so they never leave it. ngspice processes every event up to the end of the next step before taking it, so groups a few picoseconds apart share a step. Every other bench moved the pins while the latches were closed.
Fix: a dac_bridge on the model's inputs sets a breakpoint at every input change, so each group ends a step of its own. The model's delay is 1 ps, its least, so a group that still shares a step (one closer to the step's start than ngspice's least breakpoint spacing) makes d_cosim cut the step and replay the later inputs. The sequencer's 310 ps now sits in the input bridges, which leaves the view's timing as it was. cosim_window then read 64 of 64 bits at all five corners, and the scratch deck lost no cycle at any corner. The extra breakpoints cost typical 807 s of CPU against 755 s before (signoff sim at tt, one run each, on this machine), and it still read 512 of 512 bits.

## 13 Real-number model

**Replica delay fitted to itself.**
Symptom: the first model bench agreed with the transistors within 0.01 to 0.29% at the five corners.
Cause: it took C_DBL from the replica delay of the path deck, C_DBL = 2 I_UNIT T / (VDD - V_M), so the model's T at two units equalled the measured T by construction, and C_BL likewise came from the measured bitline slope. The agreement then tested only the sum of measured stage times.
Fix: the capacitances and the unit current come from their own block runs. A transistor ramp of bl on a lone column (every wordline low) and of dbl on a lone replica column (every unit off, dwl high) gives each node's charge over its swing; a DC sweep of dbl with one, two and six units enabled gives the unit current, averaged as the time to discharge sets it (the harmonic mean over vdd to V_M). The model's T is then a prediction. The planted fault on the en2 gate, which the first model followed, now moves the model's access time 21% away from the transistors' at tt.

**Replica delay short by the dummy wordline's rise.**
Symptom: with the measured C_DBL (62.4 fF from vdd to V_M at tt) and the mean current of two units (186.6 uA), the charge equation gave T = 0.369 ns against 0.475 ns measured from dwl's 50% point (a probe of the two block decks at tt, before the model took the rise).
Cause: the DBD pass gates, 1.0 um long, conduct little until dwl is well above their threshold, and dwl takes 0.15 ns from 50% to 90% at tt; dbl had fallen only 50 mV when dwl reached 90%.
Fix: the model lets the units' current grow in proportion from dwl's 50% point to full current at its 90% point, which adds half the rise to T, and treats the selected wordline and the cell current the same way. T is then 6% short at tt and 1 to 15% short over the corners (fs the most), and the access time agrees within 0.04 to 3.67% (model bench at each corner, signoff sim on commit f016366).

## 14 Read ended at detect

The fourth design ends a read at detect. Two matched detectors read the dummy bitline. detect fires sae through the OAI21 and its driver and removes the units' enables through the enable NORs, and stop drops wlen through one NOR2, so the wordline falls soon after sae and the dummy bitline stops near the detectors' threshold. Both detectors stand on one foot device gated by done_n. The dummy wordline's wire is scaled to the units' share of a wordline (3/8), with the 20 dummy gate loads removed, and its driver is sized for mode 01. The clock releases the precharge through two stages (pending_n and the pre_n NAND3). Figures named "split, nominal" come from `signoff sim signoff/sram16x16.toml split --samples 0` at the five corners, with the extracted column and, until the replica column was redrawn, the replica column as a schematic. Figures named "make test on commit 2fd4d4d" have both columns extracted.

**Clock edge found at the start of the run.**
Symptom: at ss the split bench printed wl_ns and sae_ns about 5 ns long, while T and the split were right.
Cause: the run starts from uic with clk near vdd/2, so the edge measure took its first crossing at 0.5 ps.
Fix: every measure in the split bench starts after 4.5 ns, after reset and before the read's edge.

**Dummy bitline below ground at sf.**
Symptom: with detectors of 2.52/0.35 um LVT PMOS the dummy bitline fell to -0.137 V at sf (split, nominal).
Cause: stop rose 172 ps after the dummy bitline crossed vdd/2, since the low-threshold PMOS is slow at -40 C and carries the wlen driver and the three enable gates. The units pulled the dummy bitline near ground before the enables fell, and dwl's fall coupled it below.
Fix: both detectors were made 8.4/0.35 um over 0.84/0.15 um, and the enables now fall with detect. The dummy bitline's lowest point is 0.47 V at sf and 0.68 V at tt (split, 40 samples, make test on commit 2fd4d4d).

**Wordline up 190 ps after sae.**
Symptom: the wordline fell below 10% of vdd 189 ps after sae's 50% point at tt (split, nominal, stop PMOS 6.3 um), and 141 ps once the replica column was extracted with the sizes below, with a worst sample of 150 ps (split, 40 samples).
Cause: from stop the fall runs through the wlen NOR2 (65 ps), the row gate's PMOS (77 ps) and the row inverter's NMOS (108 ps to 10%), against 117 ps from detect to sae. stop also carried the three enable gates, so it rose 52 ps after detect.
Fix: the wlen NOR2's NMOS went from 5.04 to 7.56 um, the row gates' PMOS from 1.68 to 2.52 um and the row inverters' NMOS from 4.2 to 5.04 um, stop was matched to detect, and the enable gates moved from stop to detect, which also keeps the enables up until detect has fired. The wordline is now below 10% 97.7 ps after sae at tt on average, with a worst sample of 105 ps (split, 40 samples, make test on commit 2fd4d4d).

**Wordline late at ss.**
Symptom: the wordline rose 1.46 ns after the clock edge at ss with the two-stage precharge release, no earlier than before it (split, 40 samples).
Cause: pre_n rose with a 430 ps edge from the NAND3's 3.36 um PMOS, and wlen rises through the NOR2's series PMOS.
Fix: the pre_n NAND3's PMOS went to 5.04 um, which brought the wordline to 1.36 ns and the access time to 2.45 ns at ss (critical_path, make test on commit 2fd4d4d). wlen still rises 254 to 594 ps after pre_n has passed vdd - 0.4 V, because the wordline waits for pre_high and wlen rises through the NOR2's series PMOS.

**Detector level below 0.45 of vdd at ss and sf.**
Symptom: the dummy bitline stood at 0.412 of vdd at ss and 0.375 at sf when detect reached 50%, against at least 0.45 (split, 40 samples, make test on commit 2fd4d4d).
Cause: the detector's output rises through its PMOS, and the kit's sf corner has slow PMOS at -40 C while the units, all NMOS, are fast there. The dummy bitline falls at about 9 mV/ps at sf while detect takes 60 to 90 ps to follow. The PMOS's threshold also adds its process and temperature shifts at sf (slow, cold) and fs (fast, hot), so raising the level at sf raises it twice as much at fs.
Fix: none that holds. The attempts are in section 7, and the row stays in signoff/pending with its figure. The split ratio, which the level serves, is met.

**Mode-01 split at 0.70 of mode 00.**
Symptom: test_modes at tt gave an early ratio of 0.702 against at most 0.70 (schematic replica column).
Cause: in mode 01 all six units' pass gates form a channel over their grounded sources, so the dummy wordline, driven at the units' 3/8 share of a row driver, carried more than its share and sagged. T fell only from 279 to 185 ps for three times the units.
Fix: the dummy row's NAND2 went to 0.63/1.26 um and its inverter to 2.52/3.36 um. The early ratio is 0.629 (test_modes, make test on commit 2fd4d4d), and in mode 00 the dummy wordline now leads the wordline by 42 to 81 ps.

**Pass gate kept at 1.0 um.**
The pass gate's length was weighed with the wordline charge beside the bitline slope and T, and no shorter gate was simulated. At 0.6 um the read current rises by about half, and the units' current with it, so T falls for the same C_DBL while t_d does not. T is 3.4 t_d at ss in the design (split, 40 samples, make test on commit 2fd4d4d), and a 0.6 um gate would bring it to about 2.3 t_d, close to the floor of 2, and give t_d, which does not track the cell, a larger share of the split. The wordlines would save about 0.2 pJ of gate charge, and the bitlines, which then fall faster in the 90 to 180 ps that the wordline stays up after sae, would take most of it back (0.95 pJ for bitlines and wordlines together at 1.0 um against 0.92 pJ at 0.6 um, by the arithmetic of the fourth plan's review). TCRIT at sf and at fs -40 C, where a long pass gate slows the write most, is 0.073 and 0.088 of the wordline pulse (tcrit, 40 samples, make test on commit 2fd4d4d).

**Drawn replica column.**
The replica column was redrawn with the two detectors as one cell placed twice in the same orientation, each between a substrate tap row and a well tap row, with half of the foot device in each and the halves joined on metal2. Extraction gives both detectors the same coupling to dbl, foot, vss and vdd within 0.1 aF. The extracted dummy bitline carries 19.3 fF of wire to vss, as a bitline does, so T grows from 280 ps on the schematic to 367 ps at tt and the split from 316 to 404 mV (split, nominal, enables still on stop). A larger or smaller detector PMOS moves T by under 3%, since its gate adds to C_DBL what its higher threshold takes off the swing (8.4, 6.3 and 11.2 um gave 367, 362 and 375 ps at tt), and a longer NMOS or foot moves it by under 2%. The split at tt, 433 mV in the design, therefore stays above the 200 to 300 mV that the energy budget assumes. Halving it needs N = 4 in mode 00, and then T falls below 2 t_d at ss.

**sae falls 2 ns after the clock.**
Symptom: in the read at tt of read_energy, sae fell 1.98 ns after clk, with the bitlines restoring the sense amplifiers' latch nodes after that (the read_energy deck of make test on commit 2fd4d4d, run again with more nodes saved).
Cause: after clk falls, rd_pre_n follows in 257 ps, P1 lifts the dummy bitline past the detectors' threshold in 440 ps, and done_n rises in 575 ps to open the foot, so detect falls only 870 ps after clk. The sae gate's two series PMOS of 0.84 um then take 1.1 ns to lift sae_n against the sae driver's gates.
Fix: none yet. Wider series PMOS in the sae gate load detect, and t_d at tt is 96.5 ps in the worst sample against 100 ps. At tt sae falls 2.5 ns before the shortest clock low time of 4.5 ns ends. Its fall was not measured at the other corners, where critical_path, with a read following a write, reads every bit correctly. The sae gate and the done latch are left for the sizing of control to its load.

**New split rows judged at tt alone.**
Symptom: in make test on commit 2fd4d4d the rows detect_level, dummy_bitline_low and replica_over_sense_delay held 40 values each, all at tt, and detect_level passed under its pending row.
Cause: a row with samples and no corners key runs at the typical corner only.
Fix: every such row names its corners. The continuous-integration run of commit 827826a judged detect_level at all five corners (0.369 at sf in the worst sample).

**Narrow detector NMOS shorted done_n in the layout.**
Symptom: with det_n_w set to 0.42 um in layout/core.tcl the extraction stopped with done_n and vss shorted.
Cause: not traced. The detector cell was drawn and checked at 0.84 um only.
Fix: none, since the design keeps 0.84 um. A narrower NMOS needs the cell checked again first.

## 15 Gate-input sense latch

The fifth design replaces the sense amplifier. The bitlines drive the gates of an nmos input pair under a cross-coupled latch whose outputs (out_t, out_c) are precharged by two pmos on sae, so no latch node is ever restored through a bitline. The internal nodes x_t and x_c are precharged through the latch nmos from the outputs. Two decision flags invert the outputs, set or reset a static latch of two NOR2 gates, and cut the tail through a NOR2 (armed) and a series device once either has fired. The output latch, the dout driver and the latch have supply pins of their own on the column (vdd_hold, vdd_dout, vdd_sense).

The two topologies were compared on a scratch column deck that is not in the repository: the schematic column's cells, precharge and write driver with 17.7 fF of bitline wire, rows 15 and 14 read in turn every 10 ns at tt so that dout toggles in every read, the wordline up 550 ps, sae from a two-stage driver 410 ps after the wordline, and a supply source for each line. Offset came from the sense_offset deck on the same column with 40 samples, and the decision time and kick-back from a 40 mV split held on the bitlines through 3 kohm, no mismatch: sae 50% to dout 50% at ss, and each bitline's largest dip while sae is high at tt, ss and ff. Figures are per column and per read. The comparison is listed below.

| Latch | Input pair | Offset sigma, tt (mV) | Latch and flags (fJ) | Output latch (fJ) | dout (fJ) | Bitline supply, whole read (fJ) | Sum (fJ) | Decision at ss, 40 mV (ps) | Kick-back (mV) |
|-------|-----------|------------------------|----------------------|-------------------|-----------|---------------------------------|----------|----------------------------|----------------|
| Present latch, isolated inputs | 3.3/0.3 | 5.93 (drawn, make test on commit 2fd4d4d) | 23.5 | 22.5 | 11.9 | 84.4 | 142.3 | 360 | 1.2 on each bitline |
| Present latch, isolated inputs | 2.3/0.3 (0.69 um2) | 8.05 | 19.0 | 22.7 | 12.0 | 77.8 | 131.5 | not run | not run |
| Gate-input latch (kept) | 3.3/0.3 | 6.53 (6.41 ss, 6.28 ff) | 56.3 | 11.1 | 12.2 | 52.5 | 132.1 | 465 | 48 to 111 on each bitline, 1.7 to 2.3 apart |

The present latch at the plan's 0.69 um2 misses the offset limit (8.05 mV), so the comparison is made at the offset that each reaches with a 3.3/0.3 input pair. The gate-input latch draws 10.2 fJ less per column than the present one there (0.16 pJ over 16 columns), and about 32 fJ of bitline charge moves into its own supply line. Its decision is about 100 ps slower at ss. Its kick-back is the common-mode step of the input pair's gates as x_t, x_c and the tail fall, and the differential part stays within 2 mV. It is kept.

**Offset of 22 mV with a standard-threshold latch pair.**
Symptom: the first gate-input latch (input pair 2.3/0.3, latch nmos 0.84/0.15) gave an offset sigma of 21 to 27 mV over 16 samples at tt, and an input pair of 10/1 did not lower it (scratch offset deck).
Cause: with the bitlines near vdd the input pair works in triode, so the latch nmos set the branch currents. A 10 mV gate offset in series with one device moved the input offset by 10.1 mV for the input pair and 5.5 mV for the latch nmos, and under 0.2 mV for the load pmos, the flags and the precharge pmos. A minimum nfet_01v8 has a threshold sigma near 28 mV.
Fix: low-threshold latch nmos (sky130_fd_pr__nfet_01v8_lvt 0.84/0.15), whose share fell to 3.8 mV for 10 mV, and an input pair of 3.3/0.3. Precharging x_t and x_c to vdd through two more pmos did not help (25 mV) and was not kept.

**Tail cut too late to save the tail's swing.**
Symptom: in the first version the tail and the losing x node reached 0.06 V before armed fell, and the latch's supply took 57.8 fJ a read, of which the armed NOR took 9.4 and the flags 10.9 (scratch column deck, one 0 V source per device group).
Cause: the decision drives out_t or out_c down through x and the tail, so both are near ground by the time a flag fires. What the cut saves comes later: without it the precharged bitlines turn the input pair fully on while sae stays high, and the winning side's x node is drained too (69.7 fJ without the cut).
Fix: the cut is kept for that reason, and the tail was made 0.84/0.3 so that the input pair integrates at a lower current. An early cut from a high-threshold flag was not used, because a flag mismatch would then decide a near-balanced latch.

**Slow dout after the flags.**
Symptom: a 0 reached dout 378 to 463 ps after sae at tt in the scratch read deck, against 232 ps for the present latch.
Cause: the static output latch raises hold_b through two series pmos of 0.42 um, and the dout driver then falls.
Fix: none beyond the 0.84 um flag pmos. Widening the NOR pmos to 0.84 um cost 4 fJ a read for 40 ps. The access time at ss is 2.35 ns on the schematic (critical_path), within the stretch row.

**Near-balanced decisions at ss.**
A split of 50 and 200 uV held through 3 kohm at ss left hold at 1.40 V 950 ps after sae rose, while the winning output was restored by its 0.42 um load pmos, and at the rails (1.615 and 1.619 V) 280 ps after sae fell (scratch decision deck, nominal). The output latch is never left half set, because the flags fall together when sae falls and the NOR pair then holds its last state.

**Bitline split grew without the latch nodes.**
Symptom: the split at sae on the schematic rose from about 316 to 924 mV at tt (split, nominal, schematic columns).
Cause: each bitline no longer carries an isolation device and a latch node of about 13 fF, and the input pair's gate adds about 3 fF. The bitline charge per read is the cell current over the wordline time, so the energy does not move with it.
Fix: none needed. On the drawn column each bitline carries 2.3 fF more wire than before (20.0 fF, the lanes down to the input pair's gates), and the nominal split at tt is 553 mV (split, nominal, extracted columns).

**sae driver halved, then restored.**
Symptom: with the tail and two precharge gates on sae the driver was halved to 8.4/1.26 um, which moved t_d only from 82 to 88 ps at tt on the schematic column, but with the drawn column t_d at tt was 108.6 ps against at most 100 (split, nominal, extracted).
Cause: the drawn column puts 7.3 fF of wire on sae (section 9), more than the 4.05 fF of the old drawing.
Fix: the driver stays at 16.8/2.52 um, which gives t_d of 95.6, 136, 115, 138 and 61 ps at tt, ss, sf, fs and ff (split, nominal, extracted). An OAI21 with a 2.52 um nmos in place of 5.04 um gave 102.5 ps at tt on the schematic and was not used.

**Dynamic armed node.**
An armed node precharged by a pmos on sae, in place of the NOR, drew 65.6 fJ a read against 56.3 fJ (scratch read deck), because the precharge pmos fights the flags while they fall after sae. It was not used.

**Slow output on the drawn column.**
Symptom: the access time at ss was 3.05 ns with the drawn column, over the stretch row's 3.0 ns, with sae to dout 1.06 ns (critical_path at ss, extracted column, output latch pmos 0.42 um, sae driver 8.4 um).
Cause: the slower sae edge and the wire on one, zero and hold_b, which reach the output latch about 10 um below the flags.
Fix: the sae driver back at 16.8 um and the output latch's pmos at 0.84 um gave 2.78 ns (critical_path at ss, extracted column).

## 16 Sense offset in a read

The offset bench held both bitlines through 3 kohm at a common mode 50 mV below vdd. In a read the reference bitline stays at vdd, both bitlines float once the precharge lets go (the release lifts them about 45 mV above vdd at tt), and the latch's fall couples back onto them through the input pair. The bench now presents that condition (benches/sense_offset.sp), and the figures below come from it. Sigmas of 120 samples are split into groups of 40 where given, since a 40-sample sigma moves by about 11% with the seeds.

**Offset above 8 mV with the bitlines floating.**
Symptom: on the drawn column the offset sigma was 9.83 mV at fs and 7.23 mV at tt over 120 samples, and 10.28, 7.97 and 6.98 mV at ss, ff and sf over 40 (signoff sim of sense_offset at each corner), against 6.99 mV at tt in the held bench (continuous-integration run of commit 4feb46f).
Cause: a 10 mV gate offset in series with one device (schematic column, no mismatch, tt) moved the read's offset by 13.4 mV for the input pair, 3.8 mV for the low-threshold latch nmos and under 0.1 mV for the load and precharge pmos. The input pair's share is above one because the floating bitlines follow the latch's differential fall through its gates, so the split at sae's 50% point overstates what the latch sees. Forty single-device samples gave threshold sigmas of 5.1 mV for nfet_01v8 3.3/0.3 and 17.7 mV for nfet_01v8_lvt 0.84/0.15, so the two pairs set about equal shares.
Fix: latch nmos 1.68/0.15 and input pair 3.3/0.5. The attempts are listed below (sigma in mV, schematic column unless marked drawn, 120 samples at tt and fs and 40 at ss unless marked).

| Attempt | Aimed at | tt | fs | ss |
|---------|----------|----|----|----|
| Present design, 0.84/0.15 latch, 3.3/0.3 input | | 7.23 drawn | 9.83 drawn, 12.94 | 10.28 drawn, 15.71 |
| Input pair 5.0/0.3 | input pair share | | 14.40 | 20.27 |
| Input pair 2.5/0.3 with latch 1.68/0.15 | kick-back through the input pair | | 9.30 | 9.89 |
| Latch 1.68/0.15 | latch pair share | | 7.96; 7.76 drawn | 8.73; 8.48 drawn |
| Latch 1.68/0.15, input 3.3/0.5 (kept) | input pair share at ss, where it rose to 1.13 times its own offset | 5.47; 6.15 drawn (6.75, 6.61, 5.08) | 5.64; 6.23 drawn (6.79, 6.72, 5.17) | 7.04; 7.02 drawn over 120 (7.44, 7.80, 5.82) |
| Latch 2.52/0.15, input 3.3/0.5 | latch pair share at ss | 6.59 drawn (7.57, 5.87, 6.22) | 6.67 drawn (7.64, 5.95, 6.32) | 5.86; 6.82 drawn over 120 (7.82, 6.09, 6.39) |

A wider input pair raised the offset at fs and ss, where its larger gate couples more of the latch's fall onto the floating bitlines, so the pair was lengthened instead. At 0.5 um its threshold sigma is 3.2 mV, and with the 1.68 um latch a 10 mV gate offset moved the read's offset by 10.4 mV (input pair) and 3.4 mV (latch) at ss. The 2.52 um latch did better on the schematic at ss but worse on the drawn column at tt, fs, ff and sf (7.17 and 6.97 mV at ff and sf against 6.15 and 5.87), and was not kept. Its taller latch band lengthens the x lanes, but the cause of the difference was not isolated. A longer latch (0.84/0.3, threshold sigma 10.6 mV) gave 15.5 mV at tt on the schematic, because the weaker latch decides later, and the tail at 0.42 or 1.68 um or 0.5 um long did not help (8.73, 9.90 and 9.21 mV at ss with the 1.68 um latch).
The kept design read 6.21 pJ in read_energy at tt (signoff sim, extracted columns) against 6.04 pJ before, within the tenth that a change may cost, with the sense amplifiers' own supply at 1.66 pJ against 1.50. critical_path at ss read 32 of 32 bits at 2.84 ns against 2.78 ns. With the shorter first read of the final bench (below) the kept design gave 6.16 and 6.24 mV at tt and fs over 120 samples and 6.33, 6.19 and 5.77 mV at ss, ff and sf over 40 (signoff sim). At ss a sample's offset moved by up to 1.6 mV between the two benches (samples 1 to 8), where a near-balanced trial decides slowly, so the ss figure carries that spread: 7.44 mV over seeds 1 to 40 with the longer first read.

**Local interconnect too close under the wider latch nmos.**
Symptom: with the latch nmos at 1.68 um, Magic and KLayout both found four li.3 spacing faults (under 0.17 um) beside the latch band (signoff run of the core configuration, --only drc,lvs).
Cause: the contact column of a 1.68 um strip carries five contacts, and its li ends 0.005 um past the diffusion, 0.165 um from the li of the cross-gate contacts below.
Fix: the cross-gate contacts sit 0.35 um below the band in place of 0.3 um. DRC passes at 0.84, 1.68 and 2.52 um, and LVS at 1.68 and 2.52 um with the matching schematic.

**Kit buffer outputs pulse at the start of a uic run.**
Symptom: the first cosim_window run measured the clock buffer's edge at 0.7 ps and moved every source by -1.49 ns.
Cause: under uic the kit buffers' inner nodes start at 0 V, so each output pulses once before it settles, and a measure of the first rising edge finds that pulse.
Fix: every measure in cosim_window skips the first 5 ns.

**Offset follows the sae edge.**
Symptom: the same bench gave 12.6 mV at tt over 40 samples with an inverter for the sae gate and 110 fF (sae 20% to 80% in 67 ps), 10.9 mV with an 80 ps edge and 7.5 mV with the macro's 89 ps edge.
Cause: not isolated by a run of its own. The offset fell as the edge slowed, which fits a tail that is fully on before the input pair has pulled x_t and x_c apart.
Fix: the bench drives sae through the control block's OAI21 gate and driver with 160 fF for the other 15 columns' sae gates and wire, which reproduces the 90 ps edge that split shows in the macro at tt.

**Offset bench CPU.**
Symptom: a sample of the read offset bench took 7.4 s of CPU at tt on the drawn column, and the rows need 400 samples in CI.
Cause: each of the eight trials re-runs the first read that sets dout, and its slow 30 uA pull put 84 of the trial's 218 time points there.
Fix: a first read with a 100 uA pull for 0.1 ns and a shorter sae pulse, 4.5 s a sample. The offsets of samples 1 to 8 at tt moved by 0.43 mV at most. Seven trials in place of eight took another 0.6 s off, but widened every offset by about 0.25 mV, and were not used.
