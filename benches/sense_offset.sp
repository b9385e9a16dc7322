sense_offset: column sense amplifier input offset of one mismatch sample, as a read presents it

* =============================================================================
* sense_offset.sp               Column sense offset in a read, by bisection
* =============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/gates.sp

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------

* pull is the trial's cell current, from blb when positive and from bl when
* negative, and prime pulls bl in a short first read that leaves dout low.
* The trial read starts at t0, once the sense amplifier's inner nodes have
* settled from the prime (they lift floating bitlines as they recharge).
.param pull   = 0
.param prime  = 100u
.param t0     = 3n
.param csae   = 160f
.param cpre   = 40f

vsup      vdd      0        {vdd}

* -----------------------------------------------------------------------------
* Precharge
* -----------------------------------------------------------------------------

* The pre_n driver's size, released for the prime and 1 ns into the trial,
* so the bitlines start from the column's own precharge and float.
vpre      pre_src  0        pwl(0 {vdd} 0.05n {vdd} 0.1n 0 1.05n 0 1.1n {vdd}
+                                 {t0+0.95n} {vdd} {t0+1n} 0)
xpre_drv  pre_src  pre_n    vdd      0    inv  wn=3.36 wp=5.04
cpre      pre_n    0        {cpre}

* -----------------------------------------------------------------------------
* Cell current
* -----------------------------------------------------------------------------

ibl       bl       0        pwl(0 0 0.15n 0 0.17n {prime} 0.25n {prime} 0.27n 0
+                                 {t0+1.2n} 0 {t0+1.22n} {max(-pull, 0)} {t0+2.2n} {max(-pull, 0)} {t0+2.22n} 0)
iblb      blb      0        pwl(0 0 {t0+1.2n} 0 {t0+1.22n} {max(pull, 0)} {t0+2.2n} {max(pull, 0)} {t0+2.22n} 0)

* -----------------------------------------------------------------------------
* Sense enable
* -----------------------------------------------------------------------------

* The control block's sae gate and driver, from an edge like detect's, with
* csae for the other 15 columns' sae gates and wire. sae then rises from 20%
* to 80% in about 90 ps at tt, as it does in the macro.
vsae      sae_src  0        pwl(0 0 0.25n 0 0.3n {vdd} 0.9n {vdd} 0.95n 0 {t0+2.22n} 0 {t0+2.45n} {vdd})
xsae_gate sae_src  0        vdd      sae_n    vdd  0    oai21  wn=5.04 wp=0.84
xsae_drv  sae_n    sae      vdd      0    inv  wn=2.52 wp=16.8
csae      sae      0        {csae}

* -----------------------------------------------------------------------------
* Column and output load
* -----------------------------------------------------------------------------

* every row off, no write
xcol      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 sae 0 dout bl blb vdd vdd vdd vdd 0 column
xload     dout 0 0 vdd vdd dout_buf sky130_fd_sc_hd__buf_2
cdout     dout     0        5f

* -----------------------------------------------------------------------------
* Bisection
* -----------------------------------------------------------------------------

* Eight steps of the cell current over +/-2 uA, each judged by the side of
* vdd/2 that dout ends on. The offset is the bitline split at sae's 50%
* point, taken midway between the last trials on either side. The prime must
* have left dout low, and a search with a missed prime, a short run or only
* one outcome prints nothing. The kick-back is the larger fall of either
* bitline from sae's 50% point to the end of the last trial, and the sae edge
* is printed from that trial too.
.control
save dout vdd bl blb sae
let lo    = -2e-6
let hi    = 2e-6
let ones  = 0
let zeros = 0
let bad   = 0
let step  = 0
let split_lo = 0
let split_hi = 0
let kickback_mv = 0
let sae_edge_ps = 0
while step lt 8
  let trial = (lo + hi)/2
  alterparam pull = $&trial
  reset
  tran 10p 6.8n 0 50p
  let last = length(time) - 1
  let rail = v(vdd)[last]
  let half = rail/2
  let sae_20 = 0.2*rail
  let sae_80 = 0.8*rail
  meas tran vprime find v(dout) at=2.5n
  meas tran sae_at when v(sae)=$&half rise=2
  meas tran sae_low when v(sae)=$&sae_20 rise=2
  meas tran sae_high when v(sae)=$&sae_80 rise=2
  meas tran bl_sae find v(bl) when v(sae)=$&half rise=2
  meas tran blb_sae find v(blb) when v(sae)=$&half rise=2
  meas tran bl_low min v(bl) from=$&sae_at to=6.8n
  meas tran blb_low min v(blb) from=$&sae_at to=6.8n
  let split = bl_sae - blb_sae
  let kick = bl_sae - bl_low
  if (blb_sae - blb_low) gt kick
    let kick = blb_sae - blb_low
  end
  let kickback_mv = 1000*kick
  let sae_edge_ps = 1e12*(sae_high - sae_low)
  let vout = v(dout)[last]
  if time[last] lt 6.79e-9
    let bad = bad + 1
  end
  if vprime gt (0.1*rail)
    let bad = bad + 1
  end
  if vout gt half
    let hi       = trial
    let split_hi = split
    let ones     = ones + 1
  else
    let lo       = trial
    let split_lo = split
    let zeros    = zeros + 1
  end
  destroy all
  let step = step + 1
end

if (bad eq 0) & (ones gt 0) & (zeros gt 0)
  let offset_mv = 500*(split_lo + split_hi)
  print offset_mv
  print kickback_mv
  print sae_edge_ps
end
.endc

.end
