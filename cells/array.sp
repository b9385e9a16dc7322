* =============================================================================
* array.sp                      16 x 16 array with column periphery
* =============================================================================

.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss

* wordline wire between the drawn columns, 16 gaps of 2.6 um at 0.2 fF/um,
* until the array is drawn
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

* columns, 0 nearest the row decoder
xcol0  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din0 dout0 bl0 blb0 vdd vdd vdd vdd vss column
xcol1  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din1 dout1 bl1 blb1 vdd vdd vdd vdd vss column
xcol2  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din2 dout2 bl2 blb2 vdd vdd vdd vdd vss column
xcol3  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din3 dout3 bl3 blb3 vdd vdd vdd vdd vss column
xcol4  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din4 dout4 bl4 blb4 vdd vdd vdd vdd vss column
xcol5  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din5 dout5 bl5 blb5 vdd vdd vdd vdd vss column
xcol6  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din6 dout6 bl6 blb6 vdd vdd vdd vdd vss column
xcol7  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din7 dout7 bl7 blb7 vdd vdd vdd vdd vss column
xcol8  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din8 dout8 bl8 blb8 vdd vdd vdd vdd vss column
xcol9  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din9 dout9 bl9 blb9 vdd vdd vdd vdd vss column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din10 dout10 bl10 blb10 vdd vdd vdd vdd vss column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din11 dout11 bl11 blb11 vdd vdd vdd vdd vss column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din12 dout12 bl12 blb12 vdd vdd vdd vdd vss column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din13 dout13 bl13 blb13 vdd vdd vdd vdd vss column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din14 dout14 bl14 blb14 vdd vdd vdd vdd vss column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae din15 dout15 bl15 blb15 vdd vdd vdd vdd vss column

.ends array
