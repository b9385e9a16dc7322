* =============================================================================
* replica_column.sp             Dummy bitline, driver units and detector
* =============================================================================

.include bitcell.sp
.include dummy_bitline_driver.sp

.subckt replica_column dwl en0 en1 en2 rd_pre_n done_n detect stop vdd vss

* -----------------------------------------------------------------------------
* Dummy cells
* -----------------------------------------------------------------------------

* wordlines off, so each loads dbl with its junction and leakage like an
* unselected bit cell
xdummy0   dbl vdd vss vdd vss bitcell
xdummy1   dbl vdd vss vdd vss bitcell
xdummy2   dbl vdd vss vdd vss bitcell
xdummy3   dbl vdd vss vdd vss bitcell
xdummy4   dbl vdd vss vdd vss bitcell
xdummy5   dbl vdd vss vdd vss bitcell
xdummy6   dbl vdd vss vdd vss bitcell
xdummy7   dbl vdd vss vdd vss bitcell
xdummy8   dbl vdd vss vdd vss bitcell
xdummy9   dbl vdd vss vdd vss bitcell
xdummy10  dbl vdd vss vdd vss bitcell
xdummy11  dbl vdd vss vdd vss bitcell
xdummy12  dbl vdd vss vdd vss bitcell
xdummy13  dbl vdd vss vdd vss bitcell
xdummy14  dbl vdd vss vdd vss bitcell
xdummy15  dbl vdd vss vdd vss bitcell

* -----------------------------------------------------------------------------
* Driver units
* -----------------------------------------------------------------------------

* en0 in every read mode, en1 in all but mode 10, en2 only in mode 01
xunit0    dbl dwl en0 rd_pre_n vdd vss dummy_bitline_driver
xunit1    dbl dwl en1 rd_pre_n vdd vss dummy_bitline_driver
xunit2    dbl dwl en2 rd_pre_n vdd vss dummy_bitline_driver
xunit3    dbl dwl en2 rd_pre_n vdd vss dummy_bitline_driver
xunit4    dbl dwl en2 rd_pre_n vdd vss dummy_bitline_driver
xunit5    dbl dwl en2 rd_pre_n vdd vss dummy_bitline_driver

* -----------------------------------------------------------------------------
* Precharge and detector
* -----------------------------------------------------------------------------

* P1 restores dbl in the clock low time at ss
xp1       dbl rd_pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Two matched detectors of low-threshold devices. The PMOS is ten times the
* NMOS, so each trips above mid-rail while dbl still falls fast (0.50 of vdd
* at tt, 0.38 at sf, 0.64 at fs). A larger PMOS raises sf little and fs
* much, and its gate adds to dbl's capacitance. detect fires sae and removes
* the units' enables, and stop ends wlen, so neither carries the other's
* load. Their shared foot opens once the done latch is set, because a dbl
* parked near mid-rail would hold both in crowbar conduction for the rest
* of the clock high time.
xdetect_p detect   dbl      vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=2.436 as=2.436 pd=17.38 ps=17.38
xdetect_n detect   dbl      foot vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstop_p   stop     dbl      vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=2.436 as=2.436 pd=17.38 ps=17.38
xstop_n   stop     dbl      foot vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfoot     foot     done_n   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends replica_column
