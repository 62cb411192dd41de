* array: sixteen columns with their estimated wire loads

.include column.spice

.subckt array wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 pre park vdd vss

* columns
xcol0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl0 blb0 rbl0 pre park vdd vss column
xcol1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl1 blb1 rbl1 pre park vdd vss column
xcol2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl2 blb2 rbl2 pre park vdd vss column
xcol3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl3 blb3 rbl3 pre park vdd vss column
xcol4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl4 blb4 rbl4 pre park vdd vss column
xcol5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl5 blb5 rbl5 pre park vdd vss column
xcol6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl6 blb6 rbl6 pre park vdd vss column
xcol7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl7 blb7 rbl7 pre park vdd vss column
xcol8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl8 blb8 rbl8 pre park vdd vss column
xcol9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl9 blb9 rbl9 pre park vdd vss column
xcol10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl10 blb10 rbl10 pre park vdd vss column
xcol11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl11 blb11 rbl11 pre park vdd vss column
xcol12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl12 blb12 rbl12 pre park vdd vss column
xcol13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl13 blb13 rbl13 pre park vdd vss column
xcol14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl14 blb14 rbl14 pre park vdd vss column
xcol15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl15 blb15 rbl15 pre park vdd vss column

* column wire, 16 cells of about 3 um on metal 2, removed once the column is extracted
cwire_bl0 bl0 vss 8f
cwire_blb0 blb0 vss 8f
cwire_rbl0 rbl0 vss 8f
cwire_bl1 bl1 vss 8f
cwire_blb1 blb1 vss 8f
cwire_rbl1 rbl1 vss 8f
cwire_bl2 bl2 vss 8f
cwire_blb2 blb2 vss 8f
cwire_rbl2 rbl2 vss 8f
cwire_bl3 bl3 vss 8f
cwire_blb3 blb3 vss 8f
cwire_rbl3 rbl3 vss 8f
cwire_bl4 bl4 vss 8f
cwire_blb4 blb4 vss 8f
cwire_rbl4 rbl4 vss 8f
cwire_bl5 bl5 vss 8f
cwire_blb5 blb5 vss 8f
cwire_rbl5 rbl5 vss 8f
cwire_bl6 bl6 vss 8f
cwire_blb6 blb6 vss 8f
cwire_rbl6 rbl6 vss 8f
cwire_bl7 bl7 vss 8f
cwire_blb7 blb7 vss 8f
cwire_rbl7 rbl7 vss 8f
cwire_bl8 bl8 vss 8f
cwire_blb8 blb8 vss 8f
cwire_rbl8 rbl8 vss 8f
cwire_bl9 bl9 vss 8f
cwire_blb9 blb9 vss 8f
cwire_rbl9 rbl9 vss 8f
cwire_bl10 bl10 vss 8f
cwire_blb10 blb10 vss 8f
cwire_rbl10 rbl10 vss 8f
cwire_bl11 bl11 vss 8f
cwire_blb11 blb11 vss 8f
cwire_rbl11 rbl11 vss 8f
cwire_bl12 bl12 vss 8f
cwire_blb12 blb12 vss 8f
cwire_rbl12 rbl12 vss 8f
cwire_bl13 bl13 vss 8f
cwire_blb13 blb13 vss 8f
cwire_rbl13 rbl13 vss 8f
cwire_bl14 bl14 vss 8f
cwire_blb14 blb14 vss 8f
cwire_rbl14 rbl14 vss 8f
cwire_bl15 bl15 vss 8f
cwire_blb15 blb15 vss 8f
cwire_rbl15 rbl15 vss 8f

* word lines across 16 columns of about 4 um on metal 1
cwire_wwl0 wwl0 vss 10f
cwire_rwl0 rwl0 vss 10f
cwire_wwl1 wwl1 vss 10f
cwire_rwl1 rwl1 vss 10f
cwire_wwl2 wwl2 vss 10f
cwire_rwl2 rwl2 vss 10f
cwire_wwl3 wwl3 vss 10f
cwire_rwl3 rwl3 vss 10f
cwire_wwl4 wwl4 vss 10f
cwire_rwl4 rwl4 vss 10f
cwire_wwl5 wwl5 vss 10f
cwire_rwl5 rwl5 vss 10f
cwire_wwl6 wwl6 vss 10f
cwire_rwl6 rwl6 vss 10f
cwire_wwl7 wwl7 vss 10f
cwire_rwl7 rwl7 vss 10f
cwire_wwl8 wwl8 vss 10f
cwire_rwl8 rwl8 vss 10f
cwire_wwl9 wwl9 vss 10f
cwire_rwl9 rwl9 vss 10f
cwire_wwl10 wwl10 vss 10f
cwire_rwl10 rwl10 vss 10f
cwire_wwl11 wwl11 vss 10f
cwire_rwl11 rwl11 vss 10f
cwire_wwl12 wwl12 vss 10f
cwire_rwl12 rwl12 vss 10f
cwire_wwl13 wwl13 vss 10f
cwire_rwl13 rwl13 vss 10f
cwire_wwl14 wwl14 vss 10f
cwire_rwl14 rwl14 vss 10f
cwire_wwl15 wwl15 vss 10f
cwire_rwl15 rwl15 vss 10f

* pre and park run along all 16 columns
cwire_pre pre vss 12f
cwire_park park vss 12f

.ends array
