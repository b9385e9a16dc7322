* =============================================================================
* dout_loads.sp                 Kit buffer and wire on every dout pin
* =============================================================================

xload0   dout0  vss vss vdd_pins vdd_pins load0  sky130_fd_sc_hd__buf_2
xload1   dout1  vss vss vdd_pins vdd_pins load1  sky130_fd_sc_hd__buf_2
xload2   dout2  vss vss vdd_pins vdd_pins load2  sky130_fd_sc_hd__buf_2
xload3   dout3  vss vss vdd_pins vdd_pins load3  sky130_fd_sc_hd__buf_2
xload4   dout4  vss vss vdd_pins vdd_pins load4  sky130_fd_sc_hd__buf_2
xload5   dout5  vss vss vdd_pins vdd_pins load5  sky130_fd_sc_hd__buf_2
xload6   dout6  vss vss vdd_pins vdd_pins load6  sky130_fd_sc_hd__buf_2
xload7   dout7  vss vss vdd_pins vdd_pins load7  sky130_fd_sc_hd__buf_2
xload8   dout8  vss vss vdd_pins vdd_pins load8  sky130_fd_sc_hd__buf_2
xload9   dout9  vss vss vdd_pins vdd_pins load9  sky130_fd_sc_hd__buf_2
xload10  dout10 vss vss vdd_pins vdd_pins load10 sky130_fd_sc_hd__buf_2
xload11  dout11 vss vss vdd_pins vdd_pins load11 sky130_fd_sc_hd__buf_2
xload12  dout12 vss vss vdd_pins vdd_pins load12 sky130_fd_sc_hd__buf_2
xload13  dout13 vss vss vdd_pins vdd_pins load13 sky130_fd_sc_hd__buf_2
xload14  dout14 vss vss vdd_pins vdd_pins load14 sky130_fd_sc_hd__buf_2
xload15  dout15 vss vss vdd_pins vdd_pins load15 sky130_fd_sc_hd__buf_2
cwire0   dout0  vss 5f
cwire1   dout1  vss 5f
cwire2   dout2  vss 5f
cwire3   dout3  vss 5f
cwire4   dout4  vss 5f
cwire5   dout5  vss 5f
cwire6   dout6  vss 5f
cwire7   dout7  vss 5f
cwire8   dout8  vss 5f
cwire9   dout9  vss 5f
cwire10  dout10 vss 5f
cwire11  dout11 vss 5f
cwire12  dout12 vss 5f
cwire13  dout13 vss 5f
cwire14  dout14 vss 5f
cwire15  dout15 vss 5f
