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
save clk vdd xsram.xcore.wl15 xsram.xcore.dwl xsram.xcore.detect xsram.xcore.sae
+ xsram.xcore.xreplica.dbl xsram.xcore.xarray.bl15 xsram.xcore.xarray.blb15 dout15
* One read at the first edge after reset. Steps up to 250 ps away from the
* edges move the split by under 0.3% against 50 ps.
tran 50p 8n 0 250p uic

* waveforms of the read for the datasheet's plot, kept in the run folder
set wr_singlescale
set wr_vecnames
wrdata read_wave.txt clk xsram.xcore.wl15 xsram.xcore.dwl xsram.xcore.xreplica.dbl
+ xsram.xcore.xarray.bl15 xsram.xcore.xarray.blb15 xsram.xcore.detect xsram.xcore.sae dout15

let supply = v(vdd)[0]
let half = supply / 2
let quarter = supply / 4
let tenth = supply / 10
meas tran edge when v(clk)=$&half rise=1 td=4.5n

* The split is read at 25% of sae, before the latch pulls the bitlines
* through the isolation devices. The 50% value is printed beside it.
meas tran sae_start when v(xsram.xcore.sae)=$&quarter rise=1 td=4.5n
meas tran sae_rise when v(xsram.xcore.sae)=$&half rise=1 td=4.5n
meas tran bl_sae find v(xsram.xcore.xarray.bl15) when v(xsram.xcore.sae)=$&quarter rise=1 td=4.5n
meas tran blb_sae find v(xsram.xcore.xarray.blb15) when v(xsram.xcore.sae)=$&quarter rise=1 td=4.5n
meas tran bl_half find v(xsram.xcore.xarray.bl15) when v(xsram.xcore.sae)=$&half rise=1 td=4.5n
meas tran blb_half find v(xsram.xcore.xarray.blb15) when v(xsram.xcore.sae)=$&half rise=1 td=4.5n
let split_mv = abs(bl_sae - blb_sae) * 1e3
let split_half_mv = abs(bl_half - blb_half) * 1e3
let sae_ns = (sae_rise - edge) * 1e9
print split_mv split_half_mv sae_ns

* The detector's decision, detect at 50%: the dummy bitline's level over
* vdd and the split at that moment
meas tran detect_rise when v(xsram.xcore.detect)=$&half rise=1 td=4.5n
meas tran dbl_detect find v(xsram.xcore.xreplica.dbl) when v(xsram.xcore.detect)=$&half rise=1 td=4.5n
meas tran bl_detect find v(xsram.xcore.xarray.bl15) when v(xsram.xcore.detect)=$&half rise=1 td=4.5n
meas tran blb_detect find v(xsram.xcore.xarray.blb15) when v(xsram.xcore.detect)=$&half rise=1 td=4.5n
let detect_level = dbl_detect / supply
let split_detect_mv = abs(bl_detect - blb_detect) * 1e3
print detect_level split_detect_mv

* End of the read: the wordline's time above 50% and above 10% after sae's
* 50% point, and the dummy bitline's lowest point
meas tran wl_fall when v(xsram.xcore.wl15)=$&half fall=1 td=4.5n
meas tran wl_low when v(xsram.xcore.wl15)=$&tenth fall=1 td=4.5n
meas tran dbl_low_v min v(xsram.xcore.xreplica.dbl) from=4.5n to=8n
let wl_after_sae_ps = (wl_fall - sae_rise) * 1e12
let wl_low_after_sae_ps = (wl_low - sae_rise) * 1e12
print wl_after_sae_ps wl_low_after_sae_ps dbl_low_v

* T runs from the dummy wordline to the detector's decision (detect at 50%),
* and t_d from there to sae at 25%. A sample whose sae fires before the rows
* rise keeps wl_rise at -1.
let wl_rise = -1
let dwl_rise = -1
meas tran wl_rise when v(xsram.xcore.wl15)=$&half rise=1 td=4.5n
meas tran dwl_rise when v(xsram.xcore.dwl)=$&half rise=1 td=4.5n
let t_d_ps = (sae_start - detect_rise) * 1e12
print t_d_ps
if wl_rise gt 0
  let wl_ns = (wl_rise - edge) * 1e9
  print wl_ns
end
if (dwl_rise gt 0) & (wl_rise gt 0)
  let t_ps = (detect_rise - dwl_rise) * 1e12
  let skew_ps = (dwl_rise - wl_rise) * 1e12
  let t_ratio = t_ps / t_d_ps
  print t_ps skew_ps t_ratio
end
.endc
.end
