* kalvault: 16-word by 16-bit quasi-static SRAM macro

.include array.spice

.subckt kalvault clk we re addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ trim0 trim1 trim2 ibias sleep
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vddh vss

* deep sleep
* The cells, the word-line drivers, the write drivers and sleep_control stay on vdd and vddh. The
* rest of the periphery runs from three switched rails: vdd_sw (latches, the shifters' inputs, the
* delay line and the precharge), vddh_sw (the shifters' outputs and the delay line's level shift)
* and vddh_ctrl (the control).
xsleep sleep clk ctrl_pre ctrl_park power_on power_off isolate_b pre park vddh vss sleep_control
xswitch_vdd power_on power_off vdd vdd_sw vss vdd_switch
* 16 shifters switching together at vddh, about 0.5 mA, and the delay line's level shift
xswitch_read0 power_off vddh vddh_sw vss vddh_switch
xswitch_read1 power_off vddh vddh_sw vss vddh_switch
* the control's clock edges, a few mA for a fraction of a ns
xswitch_ctrl0 power_off vddh vddh_ctrl vss vddh_switch
xswitch_ctrl1 power_off vddh vddh_ctrl vss vddh_switch
xswitch_ctrl2 power_off vddh vddh_ctrl vss vddh_switch
xswitch_ctrl3 power_off vddh vddh_ctrl vss vddh_switch

* control, sky130_fd_sc_hd cells on the switched vddh
xctrl clk we re addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ w0_0 w0_1 w0_2 w0_3 w0_4 w0_5 w0_6 w0_7 w0_8 w0_9 w0_10 w0_11 w0_12 w0_13 w0_14 w0_15
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9 w1_10 w1_11 w1_12 w1_13 w1_14 w1_15
+ ctrl_pre ctrl_park rd_start vddh_ctrl vss kalvault_ctrl

* word-line drivers
xrow0 wsel0 rsel0 isolate_b wwl0 rwl0 vddh vss wordline_driver
xrow1 wsel1 rsel1 isolate_b wwl1 rwl1 vddh vss wordline_driver
xrow2 wsel2 rsel2 isolate_b wwl2 rwl2 vddh vss wordline_driver
xrow3 wsel3 rsel3 isolate_b wwl3 rwl3 vddh vss wordline_driver
xrow4 wsel4 rsel4 isolate_b wwl4 rwl4 vddh vss wordline_driver
xrow5 wsel5 rsel5 isolate_b wwl5 rwl5 vddh vss wordline_driver
xrow6 wsel6 rsel6 isolate_b wwl6 rwl6 vddh vss wordline_driver
xrow7 wsel7 rsel7 isolate_b wwl7 rwl7 vddh vss wordline_driver
xrow8 wsel8 rsel8 isolate_b wwl8 rwl8 vddh vss wordline_driver
xrow9 wsel9 rsel9 isolate_b wwl9 rwl9 vddh vss wordline_driver
xrow10 wsel10 rsel10 isolate_b wwl10 rwl10 vddh vss wordline_driver
xrow11 wsel11 rsel11 isolate_b wwl11 rwl11 vddh vss wordline_driver
xrow12 wsel12 rsel12 isolate_b wwl12 rwl12 vddh vss wordline_driver
xrow13 wsel13 rsel13 isolate_b wwl13 rwl13 vddh vss wordline_driver
xrow14 wsel14 rsel14 isolate_b wwl14 rwl14 vddh vss wordline_driver
xrow15 wsel15 rsel15 isolate_b wwl15 rwl15 vddh vss wordline_driver

* write drivers
xwrite0 w0_0 w1_0 isolate_b bl0 blb0 vdd vddh vss write_driver
xwrite1 w0_1 w1_1 isolate_b bl1 blb1 vdd vddh vss write_driver
xwrite2 w0_2 w1_2 isolate_b bl2 blb2 vdd vddh vss write_driver
xwrite3 w0_3 w1_3 isolate_b bl3 blb3 vdd vddh vss write_driver
xwrite4 w0_4 w1_4 isolate_b bl4 blb4 vdd vddh vss write_driver
xwrite5 w0_5 w1_5 isolate_b bl5 blb5 vdd vddh vss write_driver
xwrite6 w0_6 w1_6 isolate_b bl6 blb6 vdd vddh vss write_driver
xwrite7 w0_7 w1_7 isolate_b bl7 blb7 vdd vddh vss write_driver
xwrite8 w0_8 w1_8 isolate_b bl8 blb8 vdd vddh vss write_driver
xwrite9 w0_9 w1_9 isolate_b bl9 blb9 vdd vddh vss write_driver
xwrite10 w0_10 w1_10 isolate_b bl10 blb10 vdd vddh vss write_driver
xwrite11 w0_11 w1_11 isolate_b bl11 blb11 vdd vddh vss write_driver
xwrite12 w0_12 w1_12 isolate_b bl12 blb12 vdd vddh vss write_driver
xwrite13 w0_13 w1_13 isolate_b bl13 blb13 vdd vddh vss write_driver
xwrite14 w0_14 w1_14 isolate_b bl14 blb14 vdd vddh vss write_driver
xwrite15 w0_15 w1_15 isolate_b bl15 blb15 vdd vddh vss write_driver

* array
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ pre park vdd_sw vdd vss array

* read path
xstrobe rd_start trim0 trim1 trim2 ibias strobe vdd_sw vddh_sw vss strobe_delay
xsense0 rbl0 strobe q0 vdd_sw vss sense_latch
xsense1 rbl1 strobe q1 vdd_sw vss sense_latch
xsense2 rbl2 strobe q2 vdd_sw vss sense_latch
xsense3 rbl3 strobe q3 vdd_sw vss sense_latch
xsense4 rbl4 strobe q4 vdd_sw vss sense_latch
xsense5 rbl5 strobe q5 vdd_sw vss sense_latch
xsense6 rbl6 strobe q6 vdd_sw vss sense_latch
xsense7 rbl7 strobe q7 vdd_sw vss sense_latch
xsense8 rbl8 strobe q8 vdd_sw vss sense_latch
xsense9 rbl9 strobe q9 vdd_sw vss sense_latch
xsense10 rbl10 strobe q10 vdd_sw vss sense_latch
xsense11 rbl11 strobe q11 vdd_sw vss sense_latch
xsense12 rbl12 strobe q12 vdd_sw vss sense_latch
xsense13 rbl13 strobe q13 vdd_sw vss sense_latch
xsense14 rbl14 strobe q14 vdd_sw vss sense_latch
xsense15 rbl15 strobe q15 vdd_sw vss sense_latch
xshift0 q0 dout0 power_off vdd_sw vddh_sw vss level_shifter
xshift1 q1 dout1 power_off vdd_sw vddh_sw vss level_shifter
xshift2 q2 dout2 power_off vdd_sw vddh_sw vss level_shifter
xshift3 q3 dout3 power_off vdd_sw vddh_sw vss level_shifter
xshift4 q4 dout4 power_off vdd_sw vddh_sw vss level_shifter
xshift5 q5 dout5 power_off vdd_sw vddh_sw vss level_shifter
xshift6 q6 dout6 power_off vdd_sw vddh_sw vss level_shifter
xshift7 q7 dout7 power_off vdd_sw vddh_sw vss level_shifter
xshift8 q8 dout8 power_off vdd_sw vddh_sw vss level_shifter
xshift9 q9 dout9 power_off vdd_sw vddh_sw vss level_shifter
xshift10 q10 dout10 power_off vdd_sw vddh_sw vss level_shifter
xshift11 q11 dout11 power_off vdd_sw vddh_sw vss level_shifter
xshift12 q12 dout12 power_off vdd_sw vddh_sw vss level_shifter
xshift13 q13 dout13 power_off vdd_sw vddh_sw vss level_shifter
xshift14 q14 dout14 power_off vdd_sw vddh_sw vss level_shifter
xshift15 q15 dout15 power_off vdd_sw vddh_sw vss level_shifter

* wire between blocks
* The decoder's lines to the row and write drivers and the latch outputs are a few um each, an
* estimate until the periphery is drawn. The strobe and rd_start cross the drawn array, and
* their wire comes from its extracted word-line wire, scaled to the array's width by the bench.
cwire_wsel0 wsel0 vss 2f
cwire_wsel1 wsel1 vss 2f
cwire_wsel2 wsel2 vss 2f
cwire_wsel3 wsel3 vss 2f
cwire_wsel4 wsel4 vss 2f
cwire_wsel5 wsel5 vss 2f
cwire_wsel6 wsel6 vss 2f
cwire_wsel7 wsel7 vss 2f
cwire_wsel8 wsel8 vss 2f
cwire_wsel9 wsel9 vss 2f
cwire_wsel10 wsel10 vss 2f
cwire_wsel11 wsel11 vss 2f
cwire_wsel12 wsel12 vss 2f
cwire_wsel13 wsel13 vss 2f
cwire_wsel14 wsel14 vss 2f
cwire_wsel15 wsel15 vss 2f
cwire_rsel0 rsel0 vss 2f
cwire_rsel1 rsel1 vss 2f
cwire_rsel2 rsel2 vss 2f
cwire_rsel3 rsel3 vss 2f
cwire_rsel4 rsel4 vss 2f
cwire_rsel5 rsel5 vss 2f
cwire_rsel6 rsel6 vss 2f
cwire_rsel7 rsel7 vss 2f
cwire_rsel8 rsel8 vss 2f
cwire_rsel9 rsel9 vss 2f
cwire_rsel10 rsel10 vss 2f
cwire_rsel11 rsel11 vss 2f
cwire_rsel12 rsel12 vss 2f
cwire_rsel13 rsel13 vss 2f
cwire_rsel14 rsel14 vss 2f
cwire_rsel15 rsel15 vss 2f
cwire_w0_0 w0_0 vss 3f
cwire_w0_1 w0_1 vss 3f
cwire_w0_2 w0_2 vss 3f
cwire_w0_3 w0_3 vss 3f
cwire_w0_4 w0_4 vss 3f
cwire_w0_5 w0_5 vss 3f
cwire_w0_6 w0_6 vss 3f
cwire_w0_7 w0_7 vss 3f
cwire_w0_8 w0_8 vss 3f
cwire_w0_9 w0_9 vss 3f
cwire_w0_10 w0_10 vss 3f
cwire_w0_11 w0_11 vss 3f
cwire_w0_12 w0_12 vss 3f
cwire_w0_13 w0_13 vss 3f
cwire_w0_14 w0_14 vss 3f
cwire_w0_15 w0_15 vss 3f
cwire_w1_0 w1_0 vss 3f
cwire_w1_1 w1_1 vss 3f
cwire_w1_2 w1_2 vss 3f
cwire_w1_3 w1_3 vss 3f
cwire_w1_4 w1_4 vss 3f
cwire_w1_5 w1_5 vss 3f
cwire_w1_6 w1_6 vss 3f
cwire_w1_7 w1_7 vss 3f
cwire_w1_8 w1_8 vss 3f
cwire_w1_9 w1_9 vss 3f
cwire_w1_10 w1_10 vss 3f
cwire_w1_11 w1_11 vss 3f
cwire_w1_12 w1_12 vss 3f
cwire_w1_13 w1_13 vss 3f
cwire_w1_14 w1_14 vss 3f
cwire_w1_15 w1_15 vss 3f
cwire_rd_start rd_start vss {load_array_wire}
cwire_strobe strobe vss {load_array_wire}
cwire_q0 q0 vss 1f
cwire_q1 q1 vss 1f
cwire_q2 q2 vss 1f
cwire_q3 q3 vss 1f
cwire_q4 q4 vss 1f
cwire_q5 q5 vss 1f
cwire_q6 q6 vss 1f
cwire_q7 q7 vss 1f
cwire_q8 q8 vss 1f
cwire_q9 q9 vss 1f
cwire_q10 q10 vss 1f
cwire_q11 q11 vss 1f
cwire_q12 q12 vss 1f
cwire_q13 q13 vss 1f
cwire_q14 q14 vss 1f
cwire_q15 q15 vss 1f

.ends kalvault
