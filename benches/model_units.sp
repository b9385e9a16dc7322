* =============================================================================
* model_units.sp                Driver unit current against the dummy bitline
* =============================================================================

vdd   vdd 0 {vdd}
vss   vss 0 0

* One replica column for each mode's unit count: en0 alone (mode 10), en0
* and en1 (modes 00 and 11), and all three enables (mode 01). The dummy
* wordline is high and rd_pre_n is high, as in a read after the replica
* starts. The deck sweeps vsweep from 0 to vdd.
xone dwl on  off off rd_pre_n vdd detect1 stop1 vdd vss replica_column
xtwo dwl on  on  off rd_pre_n vdd detect2 stop2 vdd vss replica_column
xsix dwl on  on  on  rd_pre_n vdd detect6 stop6 vdd vss replica_column

vdwl  dwl      0 {vdd}
vrdp  rd_pre_n 0 {vdd}
von   on       0 {vdd}
voff  off      0 0

* Each dbl is an inner net of its replica column. The sources feed current
* out of their positive node into dbl, so a unit's pull gives a negative
* branch current.
vsweep dbl_src 0 {vdd}
vone   xone.dbl dbl_src 0
vtwo   xtwo.dbl dbl_src 0
vsix   xsix.dbl dbl_src 0
