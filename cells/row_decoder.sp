* =============================================================================
* row_decoder.sp                Static NAND2-NOR2 row decoder
* =============================================================================

.include gates.sp

.subckt row_decoder a0 a1 a2 a3 wlen rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vdd vss

* -----------------------------------------------------------------------------
* Address complements
* -----------------------------------------------------------------------------

xa0_inv  a0  a0_n  vdd vss inv   wn=0.42 wp=0.84
xa1_inv  a1  a1_n  vdd vss inv   wn=0.42 wp=0.84
xa2_inv  a2  a2_n  vdd vss inv   wn=0.42 wp=0.84
xa3_inv  a3  a3_n  vdd vss inv   wn=0.42 wp=0.84

* -----------------------------------------------------------------------------
* Predecode, active low, each line drives four NOR2 inputs
* -----------------------------------------------------------------------------

xlow0   a1_n  a0_n  low0_n  vdd vss nand2 wn=0.64 wp=0.84
xlow1   a1_n  a0    low1_n  vdd vss nand2 wn=0.64 wp=0.84
xlow2   a1    a0_n  low2_n  vdd vss nand2 wn=0.64 wp=0.84
xlow3   a1    a0    low3_n  vdd vss nand2 wn=0.64 wp=0.84
xhigh0  a3_n  a2_n  high0_n vdd vss nand2 wn=0.64 wp=0.84
xhigh1  a3_n  a2    high1_n vdd vss nand2 wn=0.64 wp=0.84
xhigh2  a3    a2_n  high2_n vdd vss nand2 wn=0.64 wp=0.84
xhigh3  a3    a2    high3_n vdd vss nand2 wn=0.64 wp=0.84

* -----------------------------------------------------------------------------
* Final decode
* -----------------------------------------------------------------------------

xsel0   low0_n high0_n sel0   vdd vss nor2 wn=0.42 wp=1.68
xsel1   low1_n high0_n sel1   vdd vss nor2 wn=0.42 wp=1.68
xsel2   low2_n high0_n sel2   vdd vss nor2 wn=0.42 wp=1.68
xsel3   low3_n high0_n sel3   vdd vss nor2 wn=0.42 wp=1.68
xsel4   low0_n high1_n sel4   vdd vss nor2 wn=0.42 wp=1.68
xsel5   low1_n high1_n sel5   vdd vss nor2 wn=0.42 wp=1.68
xsel6   low2_n high1_n sel6   vdd vss nor2 wn=0.42 wp=1.68
xsel7   low3_n high1_n sel7   vdd vss nor2 wn=0.42 wp=1.68
xsel8   low0_n high2_n sel8   vdd vss nor2 wn=0.42 wp=1.68
xsel9   low1_n high2_n sel9   vdd vss nor2 wn=0.42 wp=1.68
xsel10  low2_n high2_n sel10  vdd vss nor2 wn=0.42 wp=1.68
xsel11  low3_n high2_n sel11  vdd vss nor2 wn=0.42 wp=1.68
xsel12  low0_n high3_n sel12  vdd vss nor2 wn=0.42 wp=1.68
xsel13  low1_n high3_n sel13  vdd vss nor2 wn=0.42 wp=1.68
xsel14  low2_n high3_n sel14  vdd vss nor2 wn=0.42 wp=1.68
xsel15  low3_n high3_n sel15  vdd vss nor2 wn=0.42 wp=1.68

* -----------------------------------------------------------------------------
* Wordline drivers, gated by wlen
* -----------------------------------------------------------------------------

* The inverter drives 32 pass gates of 1.0 um length (about 115 fF) and
* about 8 fF of wire. The NAND2's PMOS and the inverter's NMOS set how fast
* the row falls once wlen drops.
xgate0   sel0   wlen wl0_n vdd vss nand2 wn=0.84 wp=2.52
xdrv0    wl0_n wl0   vdd vss inv wn=5.04 wp=5.04
xgate1   sel1   wlen wl1_n vdd vss nand2 wn=0.84 wp=2.52
xdrv1    wl1_n wl1   vdd vss inv wn=5.04 wp=5.04
xgate2   sel2   wlen wl2_n vdd vss nand2 wn=0.84 wp=2.52
xdrv2    wl2_n wl2   vdd vss inv wn=5.04 wp=5.04
xgate3   sel3   wlen wl3_n vdd vss nand2 wn=0.84 wp=2.52
xdrv3    wl3_n wl3   vdd vss inv wn=5.04 wp=5.04
xgate4   sel4   wlen wl4_n vdd vss nand2 wn=0.84 wp=2.52
xdrv4    wl4_n wl4   vdd vss inv wn=5.04 wp=5.04
xgate5   sel5   wlen wl5_n vdd vss nand2 wn=0.84 wp=2.52
xdrv5    wl5_n wl5   vdd vss inv wn=5.04 wp=5.04
xgate6   sel6   wlen wl6_n vdd vss nand2 wn=0.84 wp=2.52
xdrv6    wl6_n wl6   vdd vss inv wn=5.04 wp=5.04
xgate7   sel7   wlen wl7_n vdd vss nand2 wn=0.84 wp=2.52
xdrv7    wl7_n wl7   vdd vss inv wn=5.04 wp=5.04
xgate8   sel8   wlen wl8_n vdd vss nand2 wn=0.84 wp=2.52
xdrv8    wl8_n wl8   vdd vss inv wn=5.04 wp=5.04
xgate9   sel9   wlen wl9_n vdd vss nand2 wn=0.84 wp=2.52
xdrv9    wl9_n wl9   vdd vss inv wn=5.04 wp=5.04
xgate10  sel10  wlen wl10_n vdd vss nand2 wn=0.84 wp=2.52
xdrv10   wl10_n wl10  vdd vss inv wn=5.04 wp=5.04
xgate11  sel11  wlen wl11_n vdd vss nand2 wn=0.84 wp=2.52
xdrv11   wl11_n wl11  vdd vss inv wn=5.04 wp=5.04
xgate12  sel12  wlen wl12_n vdd vss nand2 wn=0.84 wp=2.52
xdrv12   wl12_n wl12  vdd vss inv wn=5.04 wp=5.04
xgate13  sel13  wlen wl13_n vdd vss nand2 wn=0.84 wp=2.52
xdrv13   wl13_n wl13  vdd vss inv wn=5.04 wp=5.04
xgate14  sel14  wlen wl14_n vdd vss nand2 wn=0.84 wp=2.52
xdrv14   wl14_n wl14  vdd vss inv wn=5.04 wp=5.04
xgate15  sel15  wlen wl15_n vdd vss nand2 wn=0.84 wp=2.52
xdrv15   wl15_n wl15  vdd vss inv wn=5.04 wp=5.04

* -----------------------------------------------------------------------------
* Dummy wordline driver
* -----------------------------------------------------------------------------

* The six units' pass gates are the gate area of 12 cells, 3/8 of a
* wordline's 32, and the wire is scaled by 3/8. The driver is larger than
* that share because an enabled unit's pass gate forms a channel over its
* grounded source: in mode 01 all six do, 12 cell gates against the 16 of
* a wordline. Sized at 3/8, dwl sagged behind the wordline in mode 01 and
* the mode-01 split came to 0.70 of mode 00's.
xgate_dummy rd     wlen dwl_n vdd vss nand2 wn=0.63 wp=1.26
xdrv_dummy  dwl_n  dwl   vdd vss inv wn=2.52 wp=3.36
cwire_dwl dwl vss 3f

.ends row_decoder
