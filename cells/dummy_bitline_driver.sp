* =============================================================================
* dummy_bitline_driver.sp       Replica bitline driver unit
* =============================================================================

.include gates.sp

.subckt dummy_bitline_driver dbl dwl en vdd vss

* g1 and g2 copy the wordline driver, so the pass gate sees a wordline edge
xg1       dwl en gate_n vdd vss nand2 wn=0.64 wp=0.84
xg2       gate_n gate   vdd vss inv   wn=0.42 wp=0.84

* pass gate and pull-down at twice the cell's widths, cell lengths
xpass     dbl gate z   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull     z   en   vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* n1 holds z low in a disabled unit, so every unit starts its read from 0 V
xen_inv   en en_n vdd vss inv wn=0.42 wp=0.84
xn1       z   en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dummy_bitline_driver
