sense_offset: column sense amplifier input offset of one mismatch sample
* =============================================================================
* sense_offset.sp               Column sense offset by bisection
* =============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------

* diff is v(bl) - v(blb) about a common mode that sits droop below vdd, and
* prime is the split of the first decision, which leaves dout low
.param diff   = 0
.param droop  = 0.05
.param prime  = 0.3
.param rline  = 3k
.param csae   = 100f

vsup      vdd      0        {vdd}

* -----------------------------------------------------------------------------
* Bitlines
* -----------------------------------------------------------------------------

* The bitlines settle through rline with a time constant of about 0.1 ns,
* and the trial comes 1.7 ns after the sources reach their levels.
vbl       bl_src   0        pwl(0 {vdd-prime} 0.7n {vdd-prime} 0.9n {vdd-droop+diff/2})
vblb      blb_src  0        pwl(0 {vdd}       0.7n {vdd}       0.9n {vdd-droop-diff/2})
rbl       bl_src   bl       {rline}
rblb      blb_src  blb      {rline}

* -----------------------------------------------------------------------------
* Sense enable
* -----------------------------------------------------------------------------

* two stages sized as in the control block, from 50 ps edges, with csae for
* the other 15 columns, the wire and the control block's own sae inverter
vclk      clk      0        pwl(0 0 0.1n 0 0.15n {vdd} 0.6n {vdd} 0.65n 0 2.6n 0 2.65n {vdd} 3.6n {vdd} 3.65n 0)
xsae_p1   clk_b    clk      vdd      vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xsae_n1   clk_b    clk      0        0    sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsae_p2   sae      clk_b    vdd      vdd  sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xsae_n2   sae      clk_b    0        0    sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
csae      sae      0        {csae}

* -----------------------------------------------------------------------------
* Column and output load
* -----------------------------------------------------------------------------

* every row off, precharge off, no write
xcol      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sae 0 dout bl blb vdd vdd vdd vdd 0 column
xload     dout 0 0 vdd vdd dout_buf sky130_fd_sc_hd__buf_2
cdout     dout     0        5f

* -----------------------------------------------------------------------------
* Bisection
* -----------------------------------------------------------------------------

* Ten steps over +/-80 mV, each judged by dout after sae has fallen. At ss a
* trial within a fraction of a millivolt of the offset can still leave the
* output latch short of a rail, so dout counts by which side of vdd/2 it is
* on. The first decision must have left dout low, and a search with a missed
* prime, a short run or only one outcome prints nothing. The kick-back is
* the larger dip of either bitline while sae is high in the last trial.
.control
save dout vdd bl blb
let lo    = -0.08
let hi    = 0.08
let ones  = 0
let zeros = 0
let bad   = 0
let step  = 0
let kickback_mv = 0
while step lt 10
  let trial = (lo + hi)/2
  alterparam diff = $&trial
  reset
  tran 10p 3.9n
  meas tran vprime find v(dout) at=2.6n
  meas tran bl_rest find v(bl) at=2.6n
  meas tran blb_rest find v(blb) at=2.6n
  meas tran bl_low min v(bl) from=2.6n to=3.6n
  meas tran blb_low min v(blb) from=2.6n to=3.6n
  let kick = bl_rest - bl_low
  if (blb_rest - blb_low) gt kick
    let kick = blb_rest - blb_low
  end
  let kickback_mv = 1000*kick
  let last = length(time) - 1
  let rail = v(vdd)[last]
  let vout = v(dout)[last]
  if time[last] lt 3.89e-9
    let bad = bad + 1
  end
  if vprime gt (0.1*rail)
    let bad = bad + 1
  end
  if vout gt (0.5*rail)
    let hi   = trial
    let ones = ones + 1
  else
    let lo    = trial
    let zeros = zeros + 1
  end
  destroy all
  let step = step + 1
end

if (bad eq 0) & (ones gt 0) & (zeros gt 0)
  let offset_mv = 500*(lo + hi)
  print offset_mv
  print kickback_mv
end
.endc

.end
