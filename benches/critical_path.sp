sram16x16 critical path, row 15 and column 15 after opposite writes

* =============================================================================
* critical_path.sp              Access time and order margins, critical row
* =============================================================================

.include $ROOT/cells/sram_ctrl_cosim.sp
.include $ROOT/cells/sram16x16.sp
.include $ROOT/benches/macro_pins.sp
.include $ROOT/build/stim/critical.sp
.include $ROOT/build/stim/init_critical.sp

vdd   vdd     0 {vdd}
vss   vss     0 0
vpins vdd_pins 0 {vdd}

xsram clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ d13 d14 d15 tm0 tm1 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss sram16x16

.control
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd xsram.pre_n xsram.xcore.wlen xsram.xcore.wen xsram.xcore.sae xsram.xcore.wl14 xsram.xcore.wl15 xsram.xcore.dwl xsram.xcore.xarray.bl15 xsram.xcore.xarray.blb15
* Steps up to 250 ps moved the access time by 3.4 ps at most against 50 ps.
tran 50p 42n 0 250p uic
wrdata dout.txt clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15

let supply = v(vdd)[0]
let half = supply / 2
let sae_cut = supply - 0.4
let pre_cut = supply - 0.4

* reads of row 15 at the 4th and 7th rising edge, writes at the 2nd and 5th
meas tran edge_read when v(clk)=$&half rise=4
meas tran wlen_read when v(xsram.xcore.wlen)=$&half rise=1 td=19.5n
meas tran wl_read when v(xsram.xcore.wl15)=$&half rise=1 td=19.5n
meas tran dwl_read when v(xsram.xcore.dwl)=$&half rise=1 td=19.5n
meas tran sae_read when v(xsram.xcore.sae)=$&half rise=1 td=19.5n
meas tran sae_cut_read when v(xsram.xcore.sae)=$&sae_cut rise=1 td=19.5n
meas tran wl_off_read when v(xsram.xcore.wl15)=$&half fall=1 td=19.5n
meas tran pre_on_read when v(xsram.pre_n)=$&half fall=1 td=19.5n
meas tran pre_off_read when v(xsram.pre_n)=$&pre_cut rise=1 td=19.5n
meas tran bl_read find v(xsram.xcore.xarray.bl15) when v(xsram.xcore.sae)=$&half rise=1 td=19.5n
meas tran blb_read find v(xsram.xcore.xarray.blb15) when v(xsram.xcore.sae)=$&half rise=1 td=19.5n

meas tran edge_write when v(clk)=$&half rise=5
meas tran wl_off_write when v(xsram.xcore.wl15)=$&half fall=1 td=24.5n
meas tran wen_off_write when v(xsram.xcore.wen)=$&half fall=1 td=24.5n
meas tran pre_on_write when v(xsram.pre_n)=$&half fall=1 td=24.5n

* stage times from the clock edge
let stage_pre_ns = (pre_off_read - edge_read) * 1e9
let stage_wlen_ns = (wlen_read - edge_read) * 1e9
let stage_wl_ns = (wl_read - edge_read) * 1e9
let stage_sae_ns = (sae_read - edge_read) * 1e9
let split_mv = abs(bl_read - blb_read) * 1e3
print stage_pre_ns stage_wlen_ns stage_wl_ns stage_sae_ns split_mv

* The precharge devices are off once pre_n passes vdd - 0.4 V, which must
* come before wlen rises.
let release_ps = (wlen_read - pre_off_read) * 1e12
print release_ps

* dummy wordline against the selected wordline, positive when dwl is later
let skew_ps = (dwl_read - wl_read) * 1e12
print skew_ps

* precharge returns last
let order_read_wl = pre_on_read - wl_off_read
let order_write_wl = pre_on_write - wl_off_write
let order_write_wen = pre_on_write - wen_off_write
let order_worst = order_read_wl
if order_write_wl < order_worst
  let order_worst = order_write_wl
end
if order_write_wen < order_worst
  let order_worst = order_write_wen
end
let order_wl_ns = order_worst * 1e9
let order_sae_ns = (pre_on_read - sae_cut_read) * 1e9
print order_wl_ns order_sae_ns
.endc
.end
