* =============================================================================
* bitcell.sp                    6T bit cell, logic rules
* =============================================================================

.subckt bitcell bl blb wl vdd vss

* pull-down, minimum length, twice the pass gate's width
xpd_q   q   qb  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd_qb  qb  q   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pass gate, 1.0 um long for a read current of 51 uA at tt. With 0.6 um
* (72 uA) the split at tt passed 1.3 V in the window that the replica needs.
xpg_q   bl  wl  q   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_qb  blb wl  qb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up, 0.3 um long, so the long pass gate still wins a write at fs, cold
xpu_q   q   qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_qb  qb  q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bitcell
