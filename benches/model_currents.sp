* =============================================================================
* model_currents.sp             Cell current and node capacitances
* =============================================================================

vdd   vdd 0 {vdd}
vss   vss 0 0

* -----------------------------------------------------------------------------
* Cell: row 15 of a column, bitlines and wordline at vdd
* -----------------------------------------------------------------------------

xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen sae din dout bl blb vdd vdd vdd vdd vss column

vbl   bl    0 {vdd}
vblb  blb   0 {vdd}
vpre  pre_n 0 {vdd}
vwen  wen   0 0
vsae  sae   0 0
vdin  din   0 0
vwl15 wl15  0 pwl(0 0 0.1n 0 0.2n {vdd})
vwl0  wl0   0 0
vwl1  wl1   0 0
vwl2  wl2   0 0
vwl3  wl3   0 0
vwl4  wl4   0 0
vwl5  wl5   0 0
vwl6  wl6   0 0
vwl7  wl7   0 0
vwl8  wl8   0 0
vwl9  wl9   0 0
vwl10 wl10  0 0
vwl11 wl11  0 0
vwl12 wl12  0 0
vwl13 wl13  0 0
vwl14 wl14  0 0

* -----------------------------------------------------------------------------
* Bitline capacitance: a second column, every wordline low
* -----------------------------------------------------------------------------

* bl falls at 0.9 V/ns at 1.8 V, and the source takes the charge it gives
* up. Precharge off and sae low, so the sense amplifier hangs on the bitline
* through its isolation pair as it does before sense.
xbitline off off off off off off off off off off off off off off off off
+ pre_n wen sae din dout_c cbl cblb vdd vdd vdd vdd vss column

voff  off   0 0
vcbl  cbl   0 pwl(0 {vdd} 1n {vdd} 3n 0)
vcblb cblb  0 {vdd}

* -----------------------------------------------------------------------------
* Dummy bitline capacitance: units off, dummy wordline high
* -----------------------------------------------------------------------------

* The pass gates are on, so each unit's inner node follows dbl, as in a
* read for the units that are not enabled.
xreplica dwl uoff uoff uoff rd_pre_n vdd detect stop vdd vss replica_column

* dbl is an inner net of the replica column, reached by its path
vdbl  xreplica.dbl 0 pwl(0 {vdd} 1n {vdd} 3n 0)
vdwl  dwl      0 {vdd}
vrdp  rd_pre_n 0 {vdd}
vuoff uoff     0 0
