* =============================================================================
* sram16x16_core.sp             Array, row decoder, control and replica
* =============================================================================

.include array.sp

.subckt sram16x16_core clk rst_n cs_l we_l a_l0 a_l1 a_l2 a_l3 din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 tm_early tm_late dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 pre_n vdd vss

xcontrol  clk rst_n cs_l we_l tm_early tm_late detect stop dwl wlen rd en0 en1 en2 rd_pre_n done_n pre_n wen sae vdd vdd vdd vss control
xreplica  dwl en0 en1 en2 rd_pre_n done_n detect stop vdd vss replica_column
xdecoder  a_l0 a_l1 a_l2 a_l3 wlen rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vdd vss row_decoder
xarray    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss array

* wlen, pre_n, wen and sae wire across 17 columns, until the core is drawn
cwire_wlen  wlen  vss 10f
cwire_pre_n pre_n vss 15f
cwire_wen   wen   vss 15f
cwire_sae   sae   vss 15f

.ends sram16x16_core
