* =============================================================================
* control.sp                    Clock buffer, wlen, sense and precharge timing
* =============================================================================

.include gates.sp

.subckt control clk rst_n cs_l we_l tm_early tm_late detect stop dwl wlen rd en0 en1 en2 rd_pre_n done_n pre_n wen sae vdd vdd_sae vdd_pre vss

* -----------------------------------------------------------------------------
* Access type, settled while clk is low
* -----------------------------------------------------------------------------

xwe_inv   we_l     we_n     vdd vss inv   wn=0.42 wp=0.84
xrd_nand  cs_l we_n rd_n    vdd vss nand2 wn=0.42 wp=0.42
* rd also selects the dummy wordline driver
xrd_inv   rd_n     rd       vdd vss inv   wn=0.42 wp=0.84
xwr_nand  cs_l we_l wr_n    vdd vss nand2 wn=0.42 wp=0.42
xwr_inv   wr_n     wr       vdd vss inv   wn=0.42 wp=0.84
xearly    tm_early early_n  vdd vss inv   wn=0.42 wp=0.84

* -----------------------------------------------------------------------------
* Unit enables, removed by the detector
* -----------------------------------------------------------------------------

* detect ends the units' discharge, so dbl stops near the detectors'
* threshold. Taken from detect and not from stop, the enables can never
* fall before detect has fired, and stop carries only the wlen driver.
xen0_nor  rd_n detect en0              vdd vss nor2  wn=0.84 wp=0.84
xen1_nor  rd_n tm_late detect en1      vdd vss nor3  wn=0.84 wp=0.84
* four pull-downs on en2
xen2_nor  rd_n early_n detect en2      vdd vss nor3  wn=0.84 wp=1.26

* -----------------------------------------------------------------------------
* Clock buffer, gated by reset
* -----------------------------------------------------------------------------

* rst_n stops go, which ends wlen, wen and sae in a few gate delays
xgo_nand  clk rst_n go_n    vdd vss nand2 wn=0.84 wp=0.84
xgo_inv   go_n     go       vdd vss inv   wn=0.84 wp=1.68

* P1 off and the units' clear off only during a read
xrdgo     go rd rd_go_n     vdd vss nand2 wn=0.42 wp=0.42
xrdgo_inv rd_go_n  rd_pre_n vdd vss inv   wn=0.42 wp=0.84

* -----------------------------------------------------------------------------
* Done latch, set by the detector in a read, cleared while clk is low
* -----------------------------------------------------------------------------

xset      detect rd_pre_n set_n vdd vss nand2 wn=0.42 wp=0.42
xdone     set_n hold_n done     vdd vss nand2 wn=0.42 wp=0.42
xhold     go done hold_n        vdd vss nand2 wn=0.42 wp=0.42
* also the detector's foot
xdone_inv done     done_n   vdd vss inv   wn=0.42 wp=0.84

* -----------------------------------------------------------------------------
* Sense enable
* -----------------------------------------------------------------------------

* The detector fires sae straight through two stages, and the latch holds it
* until the clock falls, so a dummy bitline that leaks back up in a long
* clock high time cannot end it.
xsae_gate detect done rst_n sae_n vdd vss oai21 wn=5.04 wp=0.84
* sae and pre_n drivers on their own supply pins, so the read energy of each
* line can be measured. Halving the driver moved t_d by 6 ps at tt on the
* schematic column, but the drawn column's 7.3 fF of sae wire took t_d at tt
* past 100 ps, so it stays at 16.8 um.
xsae_drv  sae_n    sae      vdd_sae vss inv   wn=2.52 wp=16.8

* -----------------------------------------------------------------------------
* Precharge, off before the rows rise and back after they fall
* -----------------------------------------------------------------------------

* Trips only once sae has passed vdd - |vtp|, so the sense amplifier is
* isolated before the bitlines are restored.
xsae_low  sae      sae_low  vdd vss inv   wn=0.42 wp=2.52
xsae_high sae_low  sae_high vdd vss inv   wn=0.42 wp=0.84
xfin      sae_high we_n fin_n vdd vss nand2 wn=0.42 wp=0.42

* The clock releases the precharge through two stages: pending_n falls at
* the edge of an access, and the pre_n driver is itself the NAND3.
xpending  clk rst_n cs_l fin_n pending_n vdd vss nand4 wn=1.68 wp=0.42
xrows     dwl wlen rows_low vdd vss nor2  wn=0.42 wp=1.68
xwen_low  wen      wen_low  vdd vss inv   wn=0.42 wp=0.84
* 32 precharge and 16 equalizer gates
xpre_drv  rows_low wen_low pending_n pre_n vdd_pre vss nand3 wn=3.36 wp=5.04

* The rows wait for pre_n to pass vdd - |vtp|, so the precharge is off
* whatever the corner. This inverter trips high for that reason.
xpre_low  pre_n    pre_low  vdd vss inv   wn=0.42 wp=2.52
xpre_high pre_low  pre_high vdd vss inv   wn=0.42 wp=0.84

* -----------------------------------------------------------------------------
* wlen, dropped by the stop detector in one stage
* -----------------------------------------------------------------------------

xwlen_gate go pre_high done_n wlen_n vdd vss nand3 wn=1.26 wp=1.26
* 17 row driver inputs and the wire
xwlen_drv wlen_n stop wlen    vdd vss nor2  wn=7.56 wp=7.56

* -----------------------------------------------------------------------------
* Write enable, held until the rows are down
* -----------------------------------------------------------------------------

xhold_wr  go_n rows_low wr_hold vdd vss nand2 wn=0.42 wp=0.84
* rst_n ends wen at once, before the sequencer clears din_l under an open row
xwen_gate wr wr_hold pre_high rst_n wen_n vdd vss nand4 wn=1.26 wp=0.84
* 32 write driver enables
xwen_drv  wen_n    wen      vdd vss inv   wn=1.68 wp=3.36

.ends control
