* =============================================================================
* pin_buffers.sp                Kit buffers on every macro input
* =============================================================================

* Rising and falling outputs of a kit buffer cross at different times, so
* pins that move together at the sources reach the macro some picoseconds
* apart, as they would from a user's flops.

xclk_drv  clk_src  vss vss vdd_pins vdd_pins clk   sky130_fd_sc_hd__clkbuf_4

* inputs
xrst_drv  rst_src  vss vss vdd_pins vdd_pins rst_n sky130_fd_sc_hd__buf_1
xcs_drv   cs_src   vss vss vdd_pins vdd_pins cs    sky130_fd_sc_hd__buf_1
xwe_drv   we_src   vss vss vdd_pins vdd_pins we    sky130_fd_sc_hd__buf_1
xa0_drv   a0_src   vss vss vdd_pins vdd_pins a0    sky130_fd_sc_hd__buf_1
xa1_drv   a1_src   vss vss vdd_pins vdd_pins a1    sky130_fd_sc_hd__buf_1
xa2_drv   a2_src   vss vss vdd_pins vdd_pins a2    sky130_fd_sc_hd__buf_1
xa3_drv   a3_src   vss vss vdd_pins vdd_pins a3    sky130_fd_sc_hd__buf_1
xtm0_drv  tm0_src  vss vss vdd_pins vdd_pins tm0   sky130_fd_sc_hd__buf_1
xtm1_drv  tm1_src  vss vss vdd_pins vdd_pins tm1   sky130_fd_sc_hd__buf_1
xd0_drv   d0_src   vss vss vdd_pins vdd_pins d0    sky130_fd_sc_hd__buf_1
xd1_drv   d1_src   vss vss vdd_pins vdd_pins d1    sky130_fd_sc_hd__buf_1
xd2_drv   d2_src   vss vss vdd_pins vdd_pins d2    sky130_fd_sc_hd__buf_1
xd3_drv   d3_src   vss vss vdd_pins vdd_pins d3    sky130_fd_sc_hd__buf_1
xd4_drv   d4_src   vss vss vdd_pins vdd_pins d4    sky130_fd_sc_hd__buf_1
xd5_drv   d5_src   vss vss vdd_pins vdd_pins d5    sky130_fd_sc_hd__buf_1
xd6_drv   d6_src   vss vss vdd_pins vdd_pins d6    sky130_fd_sc_hd__buf_1
xd7_drv   d7_src   vss vss vdd_pins vdd_pins d7    sky130_fd_sc_hd__buf_1
xd8_drv   d8_src   vss vss vdd_pins vdd_pins d8    sky130_fd_sc_hd__buf_1
xd9_drv   d9_src   vss vss vdd_pins vdd_pins d9    sky130_fd_sc_hd__buf_1
xd10_drv  d10_src  vss vss vdd_pins vdd_pins d10   sky130_fd_sc_hd__buf_1
xd11_drv  d11_src  vss vss vdd_pins vdd_pins d11   sky130_fd_sc_hd__buf_1
xd12_drv  d12_src  vss vss vdd_pins vdd_pins d12   sky130_fd_sc_hd__buf_1
xd13_drv  d13_src  vss vss vdd_pins vdd_pins d13   sky130_fd_sc_hd__buf_1
xd14_drv  d14_src  vss vss vdd_pins vdd_pins d14   sky130_fd_sc_hd__buf_1
xd15_drv  d15_src  vss vss vdd_pins vdd_pins d15   sky130_fd_sc_hd__buf_1

* dout loads
.include dout_loads.sp
