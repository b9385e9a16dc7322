* =============================================================================
* sense_amp.sp                  Gate-input sense latch and static output latch
* =============================================================================

* The three supplies (latch and flags, output latch, dout driver) are tied
* together in the macro and kept apart for the read energy bench. Each drawn
* group has an nwell of its own, so each pmos body is on its group's supply.

.subckt sense_amp bl blb sae dout vdd vdd_hold vdd_dout vss

* -----------------------------------------------------------------------------
* Sense latch
* -----------------------------------------------------------------------------

* output precharge, the only pmos on sae. x_t and x_c are precharged through
* the latch nmos from the outputs.
xpre_t    out_t    sae      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_c    out_c    sae      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load pair
xlat_pt   out_t    out_c    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlat_pc   out_c    out_t    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Low-threshold latch nmos. With the bitlines near vdd the input pair works in
* triode, and a standard-threshold latch pair set 0.55 of its own threshold
* mismatch as input offset (22 mV sigma at 0.84/0.15); the lvt pair sets 0.38.
* In a read this pair sets about half the offset's variance, so it is
* 1.68 um wide (threshold sigma 11.9 mV against 17.7 mV at 0.84 um).
xlat_nt   out_t    out_c    x_t      vss  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlat_nc   out_c    out_t    x_c      vss  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Input pair on the bitlines. In a read the bitlines float, and the latch's
* fall couples back onto them through this pair, so its area is taken in
* length, not width: a wider pair raises the offset at ss and fs. At 0.5 um
* its threshold sigma is 3.2 mV against 5.1 mV at 0.3 um.
xin_t     x_t      bl       tail     vss  sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18
xin_c     x_c      blb      tail     vss  sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18

* The flags cut the tail once either has fired. Without the cut the
* precharged bitlines turn the input pair fully on for the rest of the clock
* high phase and drain the winning side's internal node to ground.
xcut      tail     armed    foot     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* tail, 0.3 um long to keep the input pair's current low while it integrates
xtail     foot     sae      vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Decision flags
* -----------------------------------------------------------------------------

* one rises when out_t falls (bl above blb)
xflag_pt  one      out_t    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xflag_nt  one      out_t    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflag_pc  zero     out_c    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xflag_nc  zero     out_c    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* armed, nor of the flags
xarm_nt   armed    one      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarm_nc   armed    zero     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarm_pt   arm_mid  one      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarm_pc   armed    zero     arm_mid  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output latch
* -----------------------------------------------------------------------------

* Two nor gates, set by one and reset by zero. Their series pmos are 0.84 um,
* since a 0 reaches dout only once hold_b has risen through them. Both flags are low while sae
* is low, so a write, which moves only the input pair's gates, cannot reach it.
xhb_na    hold_b   one      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb_nb    hold_b   hold     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb_pa    hb_mid   one      vdd_hold vdd_hold  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhb_pb    hold_b   hold     hb_mid   vdd_hold  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh_na     hold     zero     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh_nb     hold     hold_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh_pa     h_mid    zero     vdd_hold vdd_hold  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh_pb     hold     hold_b   h_mid    vdd_hold  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Output driver
* -----------------------------------------------------------------------------

* drives one buf_2 input and 5 fF of wire
xdrv_p    dout     hold_b   vdd_dout vdd_dout  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrv_n    dout     hold_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sense_amp
