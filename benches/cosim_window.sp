sram16x16 writes and reads at the minimum setup and hold, d_cosim sequencer

* =============================================================================
* cosim_window.sp               Setup and hold window through the d_cosim view
* =============================================================================

.include $ROOT/cells/sram_ctrl_cosim.sp
.include $ROOT/cells/sram16x16.sp
.include $ROOT/benches/pin_buffers.sp
.include $ROOT/build/stim/setup_hold.sp
.include $ROOT/build/stim/init_checkerboard.sp

vdd   vdd     0 {vdd}
vss   vss     0 0
vpins vdd_pins 0 {vdd}

xsram clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ d13 d14 d15 tm0 tm1 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss sram16x16

.control
save vdd clk clk_src cs cs_src a0 a1 a1_src dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15

* The input windows are set at the pins, so the clock buffer's lead over the
* input buffers is measured first and the sources are moved by it. cs rises
* and a1 falls at the start of the first window. The kit buffers' outputs
* start at 0 V under uic and pulse once, so each measure skips the first 5 ns.
tran 50p 10.6n 0 250p uic
let half = v(vdd)[0] / 2
meas tran source_edge when v(clk_src)=$&half rise=1 td=5n
meas tran pin_edge when v(clk)=$&half rise=1 td=5n
meas tran cs_source when v(cs_src)=$&half rise=1 td=5n
meas tran cs_pin when v(cs)=$&half rise=1 td=5n
meas tran a1_source when v(a1_src)=$&half fall=1 td=5n
meas tran a1_pin when v(a1)=$&half fall=1 td=5n
let input_buffer = (cs_pin - cs_source + a1_pin - a1_source) / 2
let lead = pin_edge - source_edge - input_buffer
let input_buffer_ps = input_buffer * 1e12
print input_buffer_ps
alterparam clock_lead = $&lead
reset

option vntol=1e-4
tran 50p 70n 0 250p uic
let half = v(vdd)[0] / 2
wrdata dout.txt clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15

* second write: cs rises and a0 falls as its window opens
meas tran edge when v(clk)=$&half rise=2 td=5n
meas tran cs_at when v(cs)=$&half rise=2 td=5n
meas tran a0_at when v(a0)=$&half fall=2 td=5n
meas tran hold_at when v(a0)=$&half rise=3 td=5n
let setup_ns = (edge - max(cs_at, a0_at)) * 1e9
let hold_ns = (hold_at - edge) * 1e9
let pin_skew_ps = abs(a0_at - cs_at) * 1e12
print setup_ns hold_ns pin_skew_ps
.endc
.end
