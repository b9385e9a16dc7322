* =============================================================================
* dummy_bitline_driver.sp       Replica bitline driver unit
* =============================================================================

.subckt dummy_bitline_driver dbl dwl en rd_pre_n vdd vss

* pass gate and pull-down at twice the cell's widths, cell lengths
xpass     dbl dwl      z    vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.0  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull     z   en       vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* A disabled unit's pass gate still opens with dwl. Its node z is charged to
* vdd between reads, so it takes no charge from dbl as the read starts and
* only adds its own capacitance to the dummy bitline.
xidle     top en       vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcharge   z   rd_pre_n top  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dummy_bitline_driver
