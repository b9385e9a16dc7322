sense_offset: sense amplifier input offset of one mismatch sample
* =============================================================================
* sense_offset.sp               Sense amplifier offset by bisection
* =============================================================================

.include $ROOT/cells/sense_amp.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------

* diff is v(bl) - v(blb), about a common mode that sits droop below vdd
.param diff   = 0
.param droop  = 0.05
.param rline  = 3k
.param cline  = 18f
.param csae   = 70f

vsup      vdd      0        {vdd}

* -----------------------------------------------------------------------------
* Bitlines
* -----------------------------------------------------------------------------

* precharged, then moved to the test levels before sae, as in a read
vbl       bl_src   0        pwl(0 {vdd} 0.2n {vdd} 0.4n {vdd-droop+diff/2})
vblb      blb_src  0        pwl(0 {vdd} 0.2n {vdd} 0.4n {vdd-droop-diff/2})
rbl       bl_src   bl       {rline}
rblb      blb_src  blb      {rline}
cbl       bl       0        {cline}
cblb      blb      0        {cline}

* -----------------------------------------------------------------------------
* Sense enable
* -----------------------------------------------------------------------------

* two inverters from a 50 ps ramp, with csae for the other 15 amplifiers and
* the wire
vclk      clk      0        pwl(0 0 0.7n 0 0.75n {vdd} 2.7n {vdd} 2.75n 0)
xsae_p1   clk_b    clk      vdd      vdd  sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsae_n1   clk_b    clk      0        0    sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsae_p2   sae      clk_b    vdd      vdd  sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsae_n2   sae      clk_b    0        0    sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
csae      sae      0        {csae}

* -----------------------------------------------------------------------------
* Amplifier and output load
* -----------------------------------------------------------------------------

xsa       bl blb sae dout vdd 0 sense_amp
xload     dout 0 0 vdd vdd dout_buf sky130_fd_sc_hd__buf_2
cdout     dout     0        5f

.ic v(xsa.hold)=0 v(xsa.hold_b)={vdd}

* -----------------------------------------------------------------------------
* Bisection
* -----------------------------------------------------------------------------

* Ten steps over +/-80 mV. Each step is judged by the latch nodes at 2.6 ns,
* with sae still high. A step that lands within a fraction of a millivolt of
* the offset can still be regenerating then, most of all at ss, so a split
* below 50% of vdd counts by its sign alone, and one below 1% of vdd ends the
* search at that step. A full split must agree with dout at a rail after sae
* has fallen. Any other step, or a search that saw only one outcome, prints
* nothing.
.control
let lo    = -0.08
let hi    = 0.08
let ones  = 0
let zeros = 0
let bad   = 0
let even  = 0
let step  = 0
while step lt 10
  let trial = (lo + hi)/2
  alterparam diff = $&trial
  reset
  tran 5p 3.2n
  meas tran vtrue find v(xsa.sense) at=2.6n
  meas tran vcomp find v(xsa.sense_b) at=2.6n
  let last  = length(time) - 1
  let rail  = v(vdd)[last]
  let vout  = v(dout)[last]
  let split = vtrue - vcomp
  let high  = vout gt (0.9*rail)
  let low   = vout lt (0.1*rail)
  if time[last] lt 3.19e-9
    let bad = bad + 1
  end
  if (split gt (0.5*rail)) & (high eq 0)
    let bad = bad + 1
  end
  if (split lt (-0.5*rail)) & (low eq 0)
    let bad = bad + 1
  end
  if abs(split) lt (0.01*rail)
    let lo   = trial
    let hi   = trial
    let even = 1
    destroy all
    break
  end
  if split gt 0
    let hi   = trial
    let ones = ones + 1
  else
    let lo    = trial
    let zeros = zeros + 1
  end
  destroy all
  let step = step + 1
end

if (bad eq 0) & (((ones gt 0) & (zeros gt 0)) | (even eq 1))
  let offset_mv = 500*(lo + hi)
  print offset_mv
end
.endc

.end
