* =============================================================================
* energy_macro.sp               Macro with one supply per block
* =============================================================================

* Blocks, instance names and wire loads follow cells/sram16x16_core.sp and
* cells/array.sp, so the generated initial states apply here too. A change to
* the wire capacitors there must be made here as well, because read_energy
* stands for the whole macro.

.subckt array_energy wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_bitline vdd_sense vdd_hold vdd_dout vss

* wordline wire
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

* columns
xcol0  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din0 dout0 bl0 blb0 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol1  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din1 dout1 bl1 blb1 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol2  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din2 dout2 bl2 blb2 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol3  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din3 dout3 bl3 blb3 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol4  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din4 dout4 bl4 blb4 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol5  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din5 dout5 bl5 blb5 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol6  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din6 dout6 bl6 blb6 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol7  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din7 dout7 bl7 blb7 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol8  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din8 dout8 bl8 blb8 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol9  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din9 dout9 bl9 blb9 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din10 dout10 bl10 blb10 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din11 dout11 bl11 blb11 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din12 dout12 bl12 blb12 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din13 dout13 bl13 blb13 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din14 dout14 bl14 blb14 vdd_bitline vdd_sense vdd_hold vdd_dout vss column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din15 dout15 bl15 blb15 vdd_bitline vdd_sense vdd_hold vdd_dout vss column

.ends array_energy

.subckt core_energy clk rst_n cs_l we_l a_l0 a_l1 a_l2 a_l3 din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 tm_early tm_late dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 pre_n vdd_control vdd_sae vdd_pre vdd_replica vdd_decoder vdd_bitline vdd_sense vdd_hold vdd_dout vss

xcontrol  clk rst_n cs_l we_l tm_early tm_late detect stop dwl wlen rd en0 en1 en2 rd_pre_n done_n pre_n wen sae vdd_control vdd_sae vdd_pre vss control
xreplica  dwl en0 en1 en2 rd_pre_n done_n detect stop vdd_replica vss replica_column
xdecoder  a_l0 a_l1 a_l2 a_l3 wlen rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vdd_decoder vss row_decoder
xarray    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_bitline vdd_sense vdd_hold vdd_dout vss array_energy

* control wire across the columns
cwire_wlen  wlen  vss 10f
cwire_pre_n pre_n vss 15f
cwire_wen   wen   vss 15f
cwire_sae   sae   vss 15f

.ends core_energy

.subckt sram16x16_energy clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 tm0 tm1 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_sequencer vdd_control vdd_sae vdd_pre vdd_replica vdd_decoder vdd_bitline vdd_sense vdd_hold vdd_dout vss

xctrl  clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 tm0 tm1 pre_n cs_l we_l a_l0 a_l1 a_l2 a_l3 din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 tm_early tm_late vdd_sequencer vss sram_ctrl
xcore  clk rst_n cs_l we_l a_l0 a_l1 a_l2 a_l3 din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 tm_early tm_late dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 pre_n vdd_control vdd_sae vdd_pre vdd_replica vdd_decoder vdd_bitline vdd_sense vdd_hold vdd_dout vss core_energy

.ends sram16x16_energy
