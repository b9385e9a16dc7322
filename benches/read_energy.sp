sram16x16 read energy, synthesized sequencer at transistor level

* =============================================================================
* read_energy.sp                Energy per read of a checkerboard row
* =============================================================================

.include $ROOT/build/sram_ctrl_routed.sp
.include $ROOT/benches/energy_macro.sp
.include $ROOT/benches/macro_pins.sp
.include $ROOT/build/stim/energy.sp
.include $ROOT/build/stim/init_critical.sp

* one source per block, all at vdd
vsequencer vdd_sequencer 0 {vdd}
vcontrol   vdd_control   0 {vdd}
vsae       vdd_sae       0 {vdd}
vpre       vdd_pre       0 {vdd}
vreplica   vdd_replica   0 {vdd}
vdecoder   vdd_decoder   0 {vdd}
vbitline   vdd_bitline   0 {vdd}
vsense     vdd_sense     0 {vdd}
vhold      vdd_hold      0 {vdd}
vdout      vdd_dout      0 {vdd}
vss        vss           0 0
vpins      vdd_pins      0 {vdd}

xsram clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ d13 d14 d15 tm0 tm1 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_sequencer vdd_control
+ vdd_sae vdd_pre vdd_replica vdd_decoder vdd_bitline vdd_sense vdd_hold vdd_dout vss
+ sram16x16_energy

.control
save clk vdd_control xsram.xcore.sae vsequencer#branch vcontrol#branch
+ vsae#branch vpre#branch vreplica#branch vdecoder#branch vbitline#branch
+ vsense#branch vhold#branch vdout#branch
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15
tran 50p 32n 0 50p uic
wrdata dout.txt clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15

* -----------------------------------------------------------------------------
* Third and fourth reads, each from one rising edge to the next
* -----------------------------------------------------------------------------

let supply = v(vdd_control)[0]
let half = supply / 2
meas tran edge_a when v(clk)=$&half rise=4
meas tran edge_b when v(clk)=$&half rise=5
meas tran edge_c when v(clk)=$&half rise=6

* macro total, every block's branch summed
let macro_current = vsequencer#branch + vcontrol#branch + vsae#branch + vpre#branch + vreplica#branch + vdecoder#branch + vbitline#branch + vsense#branch + vhold#branch + vdout#branch
meas tran charge_a integ macro_current from=edge_a to=edge_b
meas tran charge_b integ macro_current from=edge_b to=edge_c
let energy_a_pj = -charge_a * supply * 1e12
let energy_b_pj = -charge_b * supply * 1e12

* -----------------------------------------------------------------------------
* Breakdown of the read that costs more
* -----------------------------------------------------------------------------

let energy_pj = energy_a_pj
let start = edge_a
let stop = edge_b
if energy_b_pj gt energy_pj
  let energy_pj = energy_b_pj
  let start = edge_b
  let stop = edge_c
end

meas tran charge_sequencer integ vsequencer#branch from=$&start to=$&stop
meas tran charge_control   integ vcontrol#branch   from=$&start to=$&stop
meas tran charge_sae       integ vsae#branch       from=$&start to=$&stop
meas tran charge_pre_n     integ vpre#branch       from=$&start to=$&stop
meas tran charge_replica   integ vreplica#branch   from=$&start to=$&stop
meas tran charge_decoder   integ vdecoder#branch   from=$&start to=$&stop
meas tran charge_bitlines  integ vbitline#branch   from=$&start to=$&stop
meas tran charge_sense     integ vsense#branch     from=$&start to=$&stop
meas tran charge_hold      integ vhold#branch      from=$&start to=$&stop
meas tran charge_dout      integ vdout#branch      from=$&start to=$&stop

let energy_sequencer_pj = -charge_sequencer * supply * 1e12
let energy_control_pj   = -charge_control   * supply * 1e12
let energy_sae_pj       = -charge_sae       * supply * 1e12
let energy_pre_n_pj     = -charge_pre_n     * supply * 1e12
let energy_replica_pj   = -charge_replica   * supply * 1e12
let energy_decoder_pj   = -charge_decoder   * supply * 1e12
let energy_bitlines_pj  = -charge_bitlines  * supply * 1e12
let energy_sense_pj     = -charge_sense     * supply * 1e12
let energy_hold_pj      = -charge_hold      * supply * 1e12
let energy_dout_pj      = -charge_dout      * supply * 1e12

* -----------------------------------------------------------------------------
* Bitline charge before and after sae falls
* -----------------------------------------------------------------------------

* Charge drawn through the bitlines after sae falls belongs to the sense
* amplifiers' reset, not to the cells.
meas tran sae_fall when v(xsram.xcore.sae)=$&half fall=1 from=$&start to=$&stop
meas tran charge_bitlines_before integ vbitline#branch from=$&start to=$&sae_fall

* ngspice's integ picks Simpson or trapezoid rules by the step pattern, so two
* integrals split at sae_fall miss the whole by about 0.1%. The part after
* sae falls is taken as the remainder, so the two parts add up exactly.
let energy_bitlines_before_pj = -charge_bitlines_before * supply * 1e12
let energy_bitlines_after_pj  = energy_bitlines_pj - energy_bitlines_before_pj
let sae_fall_ns = (sae_fall - start) * 1e9

* sense amplifiers and what they cost elsewhere: their bitline reset and sae
let energy_sense_lines_pj = energy_sense_pj + energy_hold_pj + energy_dout_pj + energy_bitlines_after_pj + energy_sae_pj

print energy_a_pj energy_b_pj energy_pj
print energy_sequencer_pj energy_control_pj energy_sae_pj energy_pre_n_pj
print energy_replica_pj energy_decoder_pj energy_bitlines_pj
print energy_sense_pj energy_hold_pj energy_dout_pj
print energy_bitlines_before_pj energy_bitlines_after_pj sae_fall_ns
print energy_sense_lines_pj
.endc
.end
