* =============================================================================
* macro_pins.sp                 Pin drivers and loads around the macro
* =============================================================================

* Drivers and loads have their own supply, so only the macro's current
* is drawn from vdd.

* clock through a kit buffer
xclk_drv  clk_src vss vss vdd_pins vdd_pins clk sky130_fd_sc_hd__clkbuf_4

* inputs through a source resistance
rrst  rst_src rst_n 100
rcs   cs_src  cs    100
rwe   we_src  we    100
ra0   a0_src  a0    100
ra1   a1_src  a1    100
ra2   a2_src  a2    100
ra3   a3_src  a3    100
rtm0  tm0_src tm0   100
rtm1  tm1_src tm1   100
rd0   d0_src  d0    100
rd1   d1_src  d1    100
rd2   d2_src  d2    100
rd3   d3_src  d3    100
rd4   d4_src  d4    100
rd5   d5_src  d5    100
rd6   d6_src  d6    100
rd7   d7_src  d7    100
rd8   d8_src  d8    100
rd9   d9_src  d9    100
rd10  d10_src d10   100
rd11  d11_src d11   100
rd12  d12_src d12   100
rd13  d13_src d13   100
rd14  d14_src d14   100
rd15  d15_src d15   100

* dout loads
.include dout_loads.sp
