* =============================================================================
* sense_amp.sp                  Latch sense amplifier with output latch
* =============================================================================

.subckt sense_amp bl blb sae dout vdd vss

* -----------------------------------------------------------------------------
* Sense latch
* -----------------------------------------------------------------------------

* isolation, 1.68 um. At 0.42 um the latch nodes were 1 mV apart at ss when
* sae rose on a 134 mV bitline split. Its threshold mismatch reached the input
* scaled by 0.014 at 0.42 um.
xiso_t    sense    sae      bl       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xiso_c    sense_b  sae      blb      vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* load pair, 1.0/0.15 to restore the winning node after the common-mode
* droop. It turns on after the decision, so its 21 mV pair sigma adds 0.7 mV.
xlat_pt   sense    sense_b  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlat_pc   sense_b  sense    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, 3.0/0.3: 3.356 mV um x geometry factor 1.29 / sqrt(0.9 um2)
* is 4.6 mV per device, about 6 mV at the input with the other pairs.
* Its gate area sets most of this block's read energy, so it is no larger.
* L of 0.3 rather than longer keeps the regeneration fast at ss.
xlat_nt   sense    sense_b  tail     vss  sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlat_nc   sense_b  sense    tail     vss  sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail, small to keep the sae load of 16 columns moderate
xtail     tail     sae      vss      vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* -----------------------------------------------------------------------------
* Decision flags
* -----------------------------------------------------------------------------

* equal loads on both latch nodes, so the output latch state adds no offset
xflag_pt  zero     sense    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xflag_nt  zero     sense    vss      vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xflag_pc  one      sense_b  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xflag_nc  one      sense_b  vss      vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* -----------------------------------------------------------------------------
* Output latch
* -----------------------------------------------------------------------------

* set and reset pass only while sae is high. A write pulls one latch node to
* ground through the open isolation devices, and it must not reach dout.
xset      hold_b   one      foot     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xreset    hold     zero     foot     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xfoot     foot     sae      vss      vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keeper, pull-up weak enough for the set stack to win at sf
xkeep_pt  hold     hold_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xkeep_nt  hold     hold_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_pc  hold_b   hold     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xkeep_nc  hold_b   hold     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output driver
* -----------------------------------------------------------------------------

* one buf_2 input and 5 fF of wire in under 0.1 ns at ss
xdrv_p    dout     hold_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdrv_n    dout     hold_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends sense_amp
