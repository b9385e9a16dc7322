sram16x16 split, one read of the critical cell

* =============================================================================
* split.sp                      Bitline split at sense enable
* =============================================================================

.include $ROOT/cells/sram_ctrl_cosim.sp
.include $ROOT/benches/split_macro.sp
.include $ROOT/benches/macro_pins.sp
.include $ROOT/build/stim/single_read.sp
.include $ROOT/build/stim/init_split.sp

vdd   vdd     0 {vdd}
vss   vss     0 0
vpins vdd_pins 0 {vdd}

xsram clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ d13 d14 d15 tm0 tm1 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss sram16x16_split

.control
save clk vdd xsram.xcore.wl15 xsram.xcore.sae xsram.xcore.xarray.bl15 xsram.xcore.xarray.blb15
tran 50p 13n 0 50p uic

let half = v(vdd)[0] / 2
meas tran edge when v(clk)=$&half rise=2

* A sample whose sae fires before the wordline rises keeps wl_rise at -1
* and still gives its split, which is then near zero.
let wl_rise = -1
meas tran wl_rise when v(xsram.xcore.wl15)=$&half rise=1 td=9.5n
meas tran sae_rise when v(xsram.xcore.sae)=$&half rise=1 td=9.5n
meas tran bl_sae find v(xsram.xcore.xarray.bl15) when v(xsram.xcore.sae)=$&half rise=1 td=9.5n
meas tran blb_sae find v(xsram.xcore.xarray.blb15) when v(xsram.xcore.sae)=$&half rise=1 td=9.5n
let split_mv = abs(bl_sae - blb_sae) * 1e3
let sae_ns = (sae_rise - edge) * 1e9
print split_mv sae_ns
if wl_rise gt 0
  let wl_ns = (wl_rise - edge) * 1e9
  print wl_ns
end
.endc
.end
