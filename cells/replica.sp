* =============================================================================
* replica.sp                    Replica column and access timing
* =============================================================================

.include gates.sp
.include bitcell.sp
.include dummy_bitline_driver.sp

.subckt replica clk cs_l we_l tm_early tm_late wlen pre_n wen sae vdd vss

* -----------------------------------------------------------------------------
* Clock buffer and access qualifiers
* -----------------------------------------------------------------------------

xclk1     clk      clk_n    vdd vss inv   wn=0.84 wp=1.68
xclk2     clk_n    clk_b    vdd vss inv   wn=0.84 wp=1.68
xwe_inv   we_l     we_n     vdd vss inv   wn=0.42 wp=0.84

xgo_nand  clk_b cs_l go_n   vdd vss nand2 wn=0.84 wp=0.84
xgo_inv   go_n     go       vdd vss inv   wn=0.84 wp=1.68

xrd_nand  clk_b cs_l we_n rd_go_n vdd vss nand3 wn=0.84 wp=0.84
xrd_inv   rd_go_n  rd_go    vdd vss inv   wn=0.42 wp=0.84

* -----------------------------------------------------------------------------
* Dummy row, launched ahead of wlen
* -----------------------------------------------------------------------------

xdwl_nand go done_n dwl_n   vdd vss nand2 wn=0.84 wp=0.84
xdwl_drv  dwl_n    dwl      vdd vss inv   wn=0.84 wp=1.68

* dummy row wire and the gates of a row, until the core is drawn
cdwl      dwl vss 30f

* -----------------------------------------------------------------------------
* wlen, delayed by the detector, done latch and sae driver delay
* -----------------------------------------------------------------------------

* The lead makes the wordline-to-sae interval follow the dummy bitline
* delay, so the split tracks the cell and mode 01 shortens it. Strong NMOS and
* weak PMOS make the chain follow the PMOS corner, like the two loaded rising
* stages of the wordline path.
xlead1    go       lead1    vdd vss inv   wn=0.84 wp=0.42
xlead2    lead1    lead2    vdd vss inv   wn=0.84 wp=0.42
xlead3    lead2    lead3    vdd vss inv   wn=0.84 wp=0.42
xlead4    lead3    lead4    vdd vss inv   wn=0.84 wp=0.42
xlead5    lead4    lead5    vdd vss inv   wn=0.84 wp=0.42
xlead6    lead5    go_late  vdd vss inv   wn=0.84 wp=0.42
* lead trim, sets the mode 01 ratio
clead_trim lead5 vss 2f

xwlen_nand go_late done_n wlen_n vdd vss nand2 wn=0.84 wp=0.84
* drives 16 wordline gates and the wlen wire
xwlen_drv wlen_n   wlen     vdd vss inv   wn=1.26 wp=2.52

* -----------------------------------------------------------------------------
* Dummy bitline: 16 dummy cells, 2N driver units, precharge
* -----------------------------------------------------------------------------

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
cwire_dbl dbl vss 5f

* N = 2. Units 0 and 1 serve mode 00, unit 1 drops out in mode 10 and
* units 2 and 3 join in mode 01.
xtm_late  tm_late  late_n   vdd vss inv   wn=0.42 wp=0.84
xen_rd    cs_l we_n en_rd_n vdd vss nand2 wn=0.42 wp=0.42
xen_rd_i  en_rd_n  en_rd    vdd vss inv   wn=0.42 wp=0.84
xen_b     en_rd late_n en_b_n vdd vss nand2 wn=0.42 wp=0.42
xen_b_i   en_b_n   en_b     vdd vss inv   wn=0.42 wp=0.84
xen_c     en_rd tm_early en_c_n vdd vss nand2 wn=0.42 wp=0.42
xen_c_i   en_c_n   en_c     vdd vss inv   wn=0.42 wp=0.84

xunit0    dbl dwl en_rd vdd vss dummy_bitline_driver
xunit1    dbl dwl en_b  vdd vss dummy_bitline_driver
xunit2    dbl dwl en_c  vdd vss dummy_bitline_driver
xunit3    dbl dwl en_c  vdd vss dummy_bitline_driver

* P1 holds the dummy bitline high except during a read, so leakage in a
* long write can never set done.
xp1       dbl rd_go vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Detector and done latch
* -----------------------------------------------------------------------------

xdetect   dbl      detect   vdd vss inv   wn=0.42 wp=0.84
xset      detect rd_go set_n vdd vss nand2 wn=0.64 wp=0.84

* NAND latch, set by the detector in a read, cleared while clk is low
xdone     set_n hold_n done vdd vss nand2 wn=0.64 wp=0.84
xhold     clk_b done  hold_n vdd vss nand2 wn=0.42 wp=0.84
xdone_inv done     done_n   vdd vss inv   wn=0.64 wp=1.26

* -----------------------------------------------------------------------------
* Sense enable
* -----------------------------------------------------------------------------

xsae1     done     sae_n    vdd vss inv   wn=1.26 wp=2.52
xsae2     sae_n    sae      vdd vss inv   wn=5.04 wp=10.08

* -----------------------------------------------------------------------------
* Write enable, held until the wordline is down
* -----------------------------------------------------------------------------

* Rises from the middle of the lead chain, after the precharge is off and
* before the wordline, and falls two stages after wlen.
xlead_inv  lead4   lead4_n  vdd vss inv   wn=0.42 wp=0.84
xwlen_mon  wlen    wlen_n2  vdd vss inv   wn=0.42 wp=0.84
xwr_hold   lead4_n wlen_n2 wr_hold vdd vss nand2 wn=0.42 wp=0.84
xwen_nand  cs_l we_l wr_hold wen_n vdd vss nand3 wn=0.84 wp=0.84
xwen_drv  wen_n    wen      vdd vss inv   wn=1.26 wp=2.52

* -----------------------------------------------------------------------------
* Precharge, back only after the rows are down and sae has cut the inputs
* -----------------------------------------------------------------------------

* This inverter trips high so sae has passed vdd - |vtp| first.
xsae_low  sae      sae_low  vdd vss inv   wn=0.42 wp=2.52
xpending  rd_go sae_low pending_n vdd vss nand2 wn=0.42 wp=0.84
xrows     dwl wlen rows_low vdd vss nor2  wn=0.42 wp=1.68
xwen_low  wen      wen_low  vdd vss inv   wn=0.42 wp=0.84
xbusy     rows_low wen_low pending_n busy vdd vss nand3 wn=0.84 wp=0.84
xbusy_inv busy     busy_n   vdd vss inv   wn=0.84 wp=1.68
xpre_drv  busy_n   pre_n    vdd vss inv   wn=1.68 wp=3.36

.ends replica
