* =============================================================================
* model_path.sp                 Read path of the model bench
* =============================================================================

* Columns 14 and 15 are complete and read opposite data, so the sense
* amplifier and output are timed for both polarities. Columns 0 to 13 are
* the split bench's load columns.
.include $ROOT/benches/split_macro.sp

.subckt model_array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss
cwire_wl0  wl0  vss 8f
cwire_wl1  wl1  vss 8f
cwire_wl2  wl2  vss 8f
cwire_wl3  wl3  vss 8f
cwire_wl4  wl4  vss 8f
cwire_wl5  wl5  vss 8f
cwire_wl6  wl6  vss 8f
cwire_wl7  wl7  vss 8f
cwire_wl8  wl8  vss 8f
cwire_wl9  wl9  vss 8f
cwire_wl10 wl10 vss 8f
cwire_wl11 wl11 vss 8f
cwire_wl12 wl12 vss 8f
cwire_wl13 wl13 vss 8f
cwire_wl14 wl14 vss 8f
cwire_wl15 wl15 vss 8f
xcol0  wl15 pre_n wen sae din0 dout0 vdd vss column_load
xcol1  wl15 pre_n wen sae din1 dout1 vdd vss column_load
xcol2  wl15 pre_n wen sae din2 dout2 vdd vss column_load
xcol3  wl15 pre_n wen sae din3 dout3 vdd vss column_load
xcol4  wl15 pre_n wen sae din4 dout4 vdd vss column_load
xcol5  wl15 pre_n wen sae din5 dout5 vdd vss column_load
xcol6  wl15 pre_n wen sae din6 dout6 vdd vss column_load
xcol7  wl15 pre_n wen sae din7 dout7 vdd vss column_load
xcol8  wl15 pre_n wen sae din8 dout8 vdd vss column_load
xcol9  wl15 pre_n wen sae din9 dout9 vdd vss column_load
xcol10 wl15 pre_n wen sae din10 dout10 vdd vss column_load
xcol11 wl15 pre_n wen sae din11 dout11 vdd vss column_load
xcol12 wl15 pre_n wen sae din12 dout12 vdd vss column_load
xcol13 wl15 pre_n wen sae din13 dout13 vdd vss column_load
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din14 dout14 bl14 blb14 vdd vdd vdd vdd vss column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din15 dout15 bl15 blb15 vdd vdd vdd vdd vss column
.ends model_array

.subckt model_core clk rst_n cs_l we_l a_l0 a_l1 a_l2 a_l3 din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 tm_early tm_late dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 pre_n vdd vss
xcontrol  clk rst_n cs_l we_l tm_early tm_late detect stop dwl wlen rd en0 en1 en2 rd_pre_n done_n pre_n wen sae vdd vdd vdd vss control
xreplica  dwl en0 en1 en2 rd_pre_n done_n detect stop vdd vss replica_column
xdecoder  a_l0 a_l1 a_l2 a_l3 wlen rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vdd vss row_decoder
xarray    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss model_array
cwire_wlen  wlen  vss 10f
cwire_pre_n pre_n vss 15f
cwire_wen   wen   vss 15f
cwire_sae   sae   vss 15f
.ends model_core

* -----------------------------------------------------------------------------
* Supplies, pin drivers and loads
* -----------------------------------------------------------------------------

vdd   vdd      0 {vdd}
vss   vss      0 0
vpins vdd_pins 0 {vdd}

xcore clk rst_n cs_l we_l a_l0 a_l1 a_l2 a_l3 din_l0 din_l1 din_l2 din_l3
+ din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13
+ din_l14 din_l15 tm_early tm_late dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 pre_n vdd vss
+ model_core

* clock and reset as at the macro's pins
xclk_drv  clk_src vss vss vdd_pins vdd_pins clk sky130_fd_sc_hd__clkbuf_4
rrst      rst_src rst_n 100

* latched inputs through the sequencer's output buffers
xbuf_cs_l     cs_l_src     vss vss vdd vdd cs_l     sky130_fd_sc_hd__buf_2
xbuf_we_l     we_l_src     vss vss vdd vdd we_l     sky130_fd_sc_hd__buf_2
xbuf_a_l0     a_l0_src     vss vss vdd vdd a_l0     sky130_fd_sc_hd__buf_2
xbuf_a_l1     a_l1_src     vss vss vdd vdd a_l1     sky130_fd_sc_hd__buf_2
xbuf_a_l2     a_l2_src     vss vss vdd vdd a_l2     sky130_fd_sc_hd__buf_2
xbuf_a_l3     a_l3_src     vss vss vdd vdd a_l3     sky130_fd_sc_hd__buf_2
xbuf_din_l0   din_l0_src   vss vss vdd vdd din_l0   sky130_fd_sc_hd__buf_2
xbuf_din_l1   din_l1_src   vss vss vdd vdd din_l1   sky130_fd_sc_hd__buf_2
xbuf_din_l2   din_l2_src   vss vss vdd vdd din_l2   sky130_fd_sc_hd__buf_2
xbuf_din_l3   din_l3_src   vss vss vdd vdd din_l3   sky130_fd_sc_hd__buf_2
xbuf_din_l4   din_l4_src   vss vss vdd vdd din_l4   sky130_fd_sc_hd__buf_2
xbuf_din_l5   din_l5_src   vss vss vdd vdd din_l5   sky130_fd_sc_hd__buf_2
xbuf_din_l6   din_l6_src   vss vss vdd vdd din_l6   sky130_fd_sc_hd__buf_2
xbuf_din_l7   din_l7_src   vss vss vdd vdd din_l7   sky130_fd_sc_hd__buf_2
xbuf_din_l8   din_l8_src   vss vss vdd vdd din_l8   sky130_fd_sc_hd__buf_2
xbuf_din_l9   din_l9_src   vss vss vdd vdd din_l9   sky130_fd_sc_hd__buf_2
xbuf_din_l10  din_l10_src  vss vss vdd vdd din_l10  sky130_fd_sc_hd__buf_2
xbuf_din_l11  din_l11_src  vss vss vdd vdd din_l11  sky130_fd_sc_hd__buf_2
xbuf_din_l12  din_l12_src  vss vss vdd vdd din_l12  sky130_fd_sc_hd__buf_2
xbuf_din_l13  din_l13_src  vss vss vdd vdd din_l13  sky130_fd_sc_hd__buf_2
xbuf_din_l14  din_l14_src  vss vss vdd vdd din_l14  sky130_fd_sc_hd__buf_2
xbuf_din_l15  din_l15_src  vss vss vdd vdd din_l15  sky130_fd_sc_hd__buf_2
xbuf_tm_early tm_early_src vss vss vdd vdd tm_early sky130_fd_sc_hd__buf_2
xbuf_tm_late  tm_late_src  vss vss vdd vdd tm_late  sky130_fd_sc_hd__buf_2

* timed columns' outputs loaded as at the macro's pins
xload14  dout14 vss vss vdd_pins vdd_pins load14 sky130_fd_sc_hd__buf_2
xload15  dout15 vss vss vdd_pins vdd_pins load15 sky130_fd_sc_hd__buf_2
cwire14  dout14 vss 5f
cwire15  dout15 vss 5f
