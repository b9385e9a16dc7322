* =============================================================================
* split_macro.sp                Macro with 15 columns reduced to loads
* =============================================================================

* Column 15 and the replica are complete. The other columns keep what loads
* wl15, sae, pre_n and wen: their row 15 cell, sense amplifier, precharge and
* write driver. Their other 15 cells become bitline capacitance.

* leaf cells of the load columns, which an extracted column does not define
.include $ROOT/cells/bitcell.sp
.include $ROOT/cells/precharge.sp
.include $ROOT/cells/write_driver.sp
.include $ROOT/cells/sense_amp.sp

.subckt column_load wl15 pre_n wen sae din dout vdd vss
xcell15     bl blb wl15 vdd vss bitcell
* wire of a drawn column from its extraction, and 15 cells' junctions
cwire_bl    bl    vss 31.3f
cwire_blb   blb   vss 31.3f
cwire_wl15  wl15  vss 0.83f
cwire_sae   sae   vss 7.3f
cwire_pre_n pre_n vss 1.15f
cwire_wen   wen   vss 1.41f
xprecharge  bl blb pre_n vdd precharge
xwrite      bl blb din wen vdd vss write_driver
xsense      bl blb sae dout vdd vdd vdd vss sense_amp
.ends column_load

.subckt array_split wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss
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
xcol14 wl15 pre_n wen sae din14 dout14 vdd vss column_load
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din15 dout15 bl15 blb15 vdd vdd vdd vdd vss column
.ends array_split

.subckt core_split clk rst_n cs_l we_l a_l0 a_l1 a_l2 a_l3 din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 tm_early tm_late dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 pre_n vdd vss
xcontrol  clk rst_n cs_l we_l tm_early tm_late detect stop dwl wlen rd en0 en1 en2 rd_pre_n done_n pre_n wen sae vdd vdd vdd vss control
xreplica  dwl en0 en1 en2 rd_pre_n done_n detect stop vdd vss replica_column
xdecoder  a_l0 a_l1 a_l2 a_l3 wlen rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vdd vss row_decoder
xarray    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss array_split
cwire_wlen  wlen  vss 10f
cwire_pre_n pre_n vss 15f
cwire_wen   wen   vss 15f
cwire_sae   sae   vss 15f
.ends core_split

.subckt sram16x16_split clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 tm0 tm1 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss
xctrl  clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 tm0 tm1 pre_n cs_l we_l a_l0 a_l1 a_l2 a_l3 din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 tm_early tm_late vdd vss sram_ctrl
xcore  clk rst_n cs_l we_l a_l0 a_l1 a_l2 a_l3 din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 tm_early tm_late dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 pre_n vdd vss core_split
.ends sram16x16_split
