sram16x16 reset write, rst_n asserted in the high phase of a write

* =============================================================================
* reset_write.sp                Reset during a write, rows read back
* =============================================================================

* Rows 0 and 9 are written and read, then rst_n falls 1.2 ns after the edge
* of a second write to row 9, once wlen and wen are up, and rises at 2.2 ns.
* Row 9 must then read as its old or its new word and row 0 as before.

.include $ROOT/cells/sram_ctrl_cosim.sp
.include $ROOT/cells/sram16x16.sp
.include $ROOT/benches/macro_pins.sp
.include $ROOT/build/stim/reset_write.sp
.include $ROOT/build/stim/init_critical.sp

vdd   vdd     0 {vdd}
vss   vss     0 0
vpins vdd_pins 0 {vdd}

xsram clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ d13 d14 d15 tm0 tm1 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss sram16x16

.control
save clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd xsram.cs_l xsram.pre_n xsram.xcore.wlen xsram.xcore.wen xsram.xcore.wl0 xsram.xcore.wl9 xsram.a_l0 xsram.din_l15 xsram.xcore.xarray.xcol15.xcell9_q
tran 50p 45n 0 50p uic
wrdata dout.txt clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15

let supply = v(vdd)[0]
let half = supply / 2

* interrupted write, edge at 30 ns
meas tran wlen_on when v(xsram.xcore.wlen)=$&half rise=1 td=29.5n
meas tran wen_on when v(xsram.xcore.wen)=$&half rise=1 td=29.5n
meas tran reset_on when v(rst_n)=$&half fall=1 td=29.5n
meas tran wlen_off when v(xsram.xcore.wlen)=$&half fall=1 td=29.5n
meas tran wen_off when v(xsram.xcore.wen)=$&half fall=1 td=29.5n
meas tran wl9_off when v(xsram.xcore.wl9)=$&half fall=1 td=29.5n
meas tran wl0_peak max v(xsram.xcore.wl0) from=29.5n to=35n
let reset_after_wen_ns = (reset_on - wen_on) * 1e9
let reset_to_wlen_ns = (wlen_off - reset_on) * 1e9
let reset_to_wen_ns = (wen_off - reset_on) * 1e9
let wl0_peak_ratio = wl0_peak / supply
print reset_after_wen_ns reset_to_wlen_ns reset_to_wen_ns wl0_peak_ratio

* The reset clears din_l and addr_l while wen is still high, so row 9 must
* be closed before din_l falls and wlen low before the address moves.
meas tran din_clear when v(xsram.din_l15)=$&half fall=1 td=29.5n
meas tran address_clear when v(xsram.a_l0)=$&half fall=1 td=29.5n
meas tran row9_low min v(xsram.xcore.xarray.xcol15.xcell9_q) from=$&din_clear to=34n
let din_after_wordline_ns = (din_clear - wl9_off) * 1e9
let address_after_wlen_ns = (address_clear - wlen_off) * 1e9
let row9_low_ratio = row9_low / supply
print din_after_wordline_ns address_after_wlen_ns row9_low_ratio
.endc
.end
