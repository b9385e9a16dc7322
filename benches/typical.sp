sram16x16 typical, checkerboard and its inverse in every cell

* =============================================================================
* typical.sp                    Whole-array pattern test at typical
* =============================================================================

.include $ROOT/cells/sram_ctrl_cosim.sp
.include $ROOT/cells/sram16x16.sp
.include $ROOT/benches/macro_pins.sp
.include $ROOT/build/stim/typical.sp
.include $ROOT/build/stim/init_checkerboard.sp

vdd   vdd     0 {vdd}
vss   vss     0 0
vtm0  tm0_src 0 0
vtm1  tm1_src 0 0

.control
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 50p 330n
wrdata dout.txt clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
.endc
.end
