* =============================================================================
* sense_amp.sp                  Latch sense amplifier with output latch
* =============================================================================

.subckt sense_amp bl blb sae dout vdd vss

* -----------------------------------------------------------------------------
* Sense latch
* -----------------------------------------------------------------------------

* isolation, 1.26 um. Narrower, the latch nodes lag a bitline that is still
* falling at sae by too much of the split at ss and sf.
xiso_t    sense    sae      bl       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xiso_c    sense_b  sae      blb      vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10

* load pair, minimum, restores the winning node after the decision
xlat_pt   sense    sense_b  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlat_pc   sense_b  sense    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, 3.3/0.3 for 4.5 mV of threshold sigma per device, which sets
* the offset. Its gate and junctions take most of this block's read energy.
xlat_nt   sense    sense_b  tail     vss  sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18
xlat_nc   sense_b  sense    tail     vss  sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18

* tail, takes a 40 mV split to a half-swing latch node in 115 ps at ss
xtail     tail     sae      vss      vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* -----------------------------------------------------------------------------
* Decision flags
* -----------------------------------------------------------------------------

* Strong pull-ups raise the trip point, so a flag fires early on the losing
* node. The winning node droops to about 0.9 V at sf and 1.0 V at ss, still
* well above it.
xflag_pt  zero     sense    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xflag_nt  zero     sense    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflag_pc  one      sense_b  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xflag_nc  one      sense_b  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output latch
* -----------------------------------------------------------------------------

* set and reset pass only while sae is high. A write pulls one latch node to
* ground through the open isolation devices, and it must not reach dout.
xset      hold_b   one      foot     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset    hold     zero     foot     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfoot     foot     sae      vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The keeper is skewed on purpose. A falling dout waits for keep_pc to charge
* hold_b and the driver gates, so keep_pc is wider, while keep_pt stays at
* minimum for a short fight with reset.
xkeep_pt  hold     hold_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_nt  hold     hold_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_pc  hold_b   hold     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xkeep_nc  hold_b   hold     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output driver
* -----------------------------------------------------------------------------

* drives one buf_2 input and 5 fF of wire, small to keep hold_b light
xdrv_p    dout     hold_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrv_n    dout     hold_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sense_amp
