.subckt array bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* COLUMNS
xcol0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol8 bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol12 bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xcol15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column

* WORDLINE WIRES
cw_wl0 wl0 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl1 wl1 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl2 wl2 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl3 wl3 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl4 wl4 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl5 wl5 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl6 wl6 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl7 wl7 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl8 wl8 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl9 wl9 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl10 wl10 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl11 wl11 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl12 wl12 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl13 wl13 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl14 wl14 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch
cw_wl15 wl15 vss 11.5f $ 58 um of metal 2 strap, 16 cells at a 3.6 um pitch

.ends array
