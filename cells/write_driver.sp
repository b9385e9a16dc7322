* =============================================================================
* write_driver.sp               Cross-coupled bitline write driver
* =============================================================================

.include gates.sp

.subckt write_driver bl blb din wen vdd vss

xdin_inv  din din_n vdd vss inv wn=0.42 wp=0.84

* pull-down stacks, three times the pass gate, so the bitline reaches ground
* while the cell's pull-up still fights at sf
xen_bl    bl     wen  pull_bl  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xdat_bl   pull_bl din_n vss    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xen_blb   blb    wen  pull_blb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xdat_blb  pull_blb din vss     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10

* restoring pair, minimum so it never slows the falling side
xrest_bl  bl  blb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrest_blb blb bl  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends write_driver
