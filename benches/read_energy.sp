sram16x16 read energy, synthesized sequencer at transistor level

* =============================================================================
* read_energy.sp                Energy per read of a checkerboard row
* =============================================================================

.include $ROOT/build/sram_ctrl_synth.sp
.include $ROOT/cells/sram16x16.sp
.include $ROOT/benches/macro_pins.sp
.include $ROOT/build/stim/energy.sp
.include $ROOT/build/stim/init_critical.sp

vdd   vdd     0 {vdd}
vss   vss     0 0
vpins vdd_pins 0 {vdd}

xsram clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ d13 d14 d15 tm0 tm1 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss sram16x16

.control
save clk vdd vdd#branch dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 50p 32n 0 50p uic
wrdata dout.txt clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15

* third and fourth reads, each from one rising edge to the next
let supply = v(vdd)[0]
let half = supply / 2
meas tran edge_a when v(clk)=$&half rise=4
meas tran edge_b when v(clk)=$&half rise=5
meas tran edge_c when v(clk)=$&half rise=6
meas tran charge_a integ vdd#branch from=edge_a to=edge_b
meas tran charge_b integ vdd#branch from=edge_b to=edge_c
let energy_a_pj = -charge_a * supply * 1e12
let energy_b_pj = -charge_b * supply * 1e12
let energy_pj = energy_a_pj
if energy_b_pj gt energy_pj
  let energy_pj = energy_b_pj
end
print energy_a_pj energy_b_pj energy_pj
.endc
.end
