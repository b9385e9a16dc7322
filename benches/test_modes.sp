sram16x16 test modes, split of row 15 in modes 00 01 10 11

* =============================================================================
* test_modes.sp                 Bitline split in each test mode
* =============================================================================

.include $ROOT/cells/sram_ctrl_cosim.sp
.include $ROOT/cells/sram16x16.sp
.include $ROOT/benches/macro_pins.sp
.include $ROOT/build/stim/test_modes.sp
.include $ROOT/build/stim/init_critical.sp

vdd   vdd     0 {vdd}
vss   vss     0 0
vpins vdd_pins 0 {vdd}

xsram clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ d13 d14 d15 tm0 tm1 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss sram16x16

.control
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd xsram.xcore.sae xsram.xcore.xarray.bl15 xsram.xcore.xarray.blb15
tran 50p 37n 0 50p uic
wrdata dout.txt clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15

let half = v(vdd)[0] / 2
let quarter = v(vdd)[0] / 4

* reads of row 15 at 10, 15, 20 and 30 ns in modes 00, 01, 10 and 11, each
* split read at 25% of sae
meas tran bl_00 find v(xsram.xcore.xarray.bl15) when v(xsram.xcore.sae)=$&quarter rise=1 td=9.5n
meas tran blb_00 find v(xsram.xcore.xarray.blb15) when v(xsram.xcore.sae)=$&quarter rise=1 td=9.5n
meas tran bl_01 find v(xsram.xcore.xarray.bl15) when v(xsram.xcore.sae)=$&quarter rise=1 td=14.5n
meas tran blb_01 find v(xsram.xcore.xarray.blb15) when v(xsram.xcore.sae)=$&quarter rise=1 td=14.5n
meas tran bl_10 find v(xsram.xcore.xarray.bl15) when v(xsram.xcore.sae)=$&quarter rise=1 td=19.5n
meas tran blb_10 find v(xsram.xcore.xarray.blb15) when v(xsram.xcore.sae)=$&quarter rise=1 td=19.5n
meas tran bl_11 find v(xsram.xcore.xarray.bl15) when v(xsram.xcore.sae)=$&quarter rise=1 td=29.5n
meas tran blb_11 find v(xsram.xcore.xarray.blb15) when v(xsram.xcore.sae)=$&quarter rise=1 td=29.5n

let split_00_mv = abs(bl_00 - blb_00) * 1e3
let split_01_mv = abs(bl_01 - blb_01) * 1e3
let split_10_mv = abs(bl_10 - blb_10) * 1e3
let split_11_mv = abs(bl_11 - blb_11) * 1e3
print split_00_mv split_01_mv split_10_mv split_11_mv

* ratios only when mode 00 developed a split, so a dead read is no crash
if split_00_mv gt 1
  let early_ratio = split_01_mv / split_00_mv
  let late_ratio = split_10_mv / split_00_mv
  let normal_ratio = split_11_mv / split_00_mv
  print early_ratio late_ratio normal_ratio
end
.endc
.end
