* =============================================================================
* precharge.sp                  Bitline precharge and equalizer
* =============================================================================

.subckt precharge bl blb pre_n vdd

* restores a full-swing bitline of about 25 fF well inside the clock low
* time at ss (hand estimate 0.3 ns)
xpre_bl   bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_blb  blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* equalizer, only evens out the last tens of millivolts
xeq       bl  pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends precharge
