sram16x16 long write, clock held high for 20 us

* =============================================================================
* long_write.sp                 Write with a 20 us clock high time
* =============================================================================

* The sequencer's latches are closed while clk is high, so the core is driven
* straight from its latched inputs here. Row 15 is written with 0xAAAA, which
* is the inverse of its initial state.

.include $ROOT/cells/sram16x16_core.sp
.include $ROOT/build/stim/init_core.sp

vdd   vdd   0 {vdd}
vss   vss   0 0
vpins vdd_pins 0 {vdd}

xclk_drv  clk_src vss vss vdd_pins vdd_pins clk sky130_fd_sc_hd__clkbuf_4
vclk  clk_src 0 pwl(0 0 5n 0 5.1n {vdd} 20.005u {vdd} 20.0051u 0)


va0   a_l0  0 {vdd}
va1   a_l1  0 {vdd}
va2   a_l2  0 {vdd}
va3   a_l3  0 {vdd}
vte   tm_early 0 0
vtl   tm_late  0 0
vd0   din_l0  0 0
vd1   din_l1  0 {vdd}
vd2   din_l2  0 0
vd3   din_l3  0 {vdd}
vd4   din_l4  0 0
vd5   din_l5  0 {vdd}
vd6   din_l6  0 0
vd7   din_l7  0 {vdd}
vd8   din_l8  0 0
vd9   din_l9  0 {vdd}
vd10  din_l10 0 0
vd11  din_l11 0 {vdd}
vd12  din_l12 0 0
vd13  din_l13 0 {vdd}
vd14  din_l14 0 0
vd15  din_l15 0 {vdd}

* rst_n, cs_l and we_l held high
xcore clk vdd vdd vdd a_l0 a_l1 a_l2 a_l3 din_l0 din_l1 din_l2 din_l3 din_l4
+ din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14
+ din_l15 tm_early tm_late dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 pre_n vdd vss
+ sram16x16_core

.control
save vdd pre_n xcore.sae xcore.wen xcore.xreplica.dbl xcore.xarray.xcol15.xcell15_q xcore.xarray.xcol0.xcell15_q
tran 10n 20.01u uic

let supply = v(vdd)[0]
meas tran sae_peak max v(xcore.sae) from=6n to=20u
meas tran pre_low min v(pre_n) from=7n to=20u
meas tran dbl_low min v(xcore.xreplica.dbl) from=6n to=20u
meas tran q15_end find v(xcore.xarray.xcol15.xcell15_q) at=20.009u
meas tran q0_end find v(xcore.xarray.xcol0.xcell15_q) at=20.009u
let sae_peak_ratio = sae_peak / supply
let precharge_off_ratio = pre_low / supply
let dbl_low_ratio = dbl_low / supply
let written = 0
if q15_end gt 0.8 * supply
  if q0_end lt 0.2 * supply
    let written = 1
  end
end
print sae_peak_ratio precharge_off_ratio dbl_low_ratio written
.endc
.end
