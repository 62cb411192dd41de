* sleep_split: deep-sleep current of each block from its own supply, times its count in the macro

.include ../../build/kalvault_ctrl.spice

.param ibias=0.5u

* always-on supplies, one source a block
vdd_cells vdd_cells 0 pwl(0 0 20n {vdd})
vdd_write vdd_write 0 pwl(0 0 20n {vdd})
vdd_switch vdd_switch 0 pwl(0 0 20n {vdd})
vddh_write vddh_write 0 pwl(0 0 20n {vddh})
vddh_row vddh_row 0 pwl(0 0 20n {vddh})
vddh_sleep vddh_sleep 0 pwl(0 0 20n {vddh})
vddh_read vddh_read 0 pwl(0 0 20n {vddh})
vddh_ctrl vddh_ctrl 0 pwl(0 0 20n {vddh})
vddh_pins vddh_pins 0 pwl(0 0 20n {vddh})

* one idle cycle, we and re low, clk stopped low, then sleep from 1 us
vclk clk_src 0 pwl(0 0 50n 0 50.2n {vddh} 100n {vddh} 100.2n 0)
rclk clk_src clk 500
vsleep sleep_src 0 pwl(0 0 1u 0 1.0002u {vddh})
rsleep sleep_src sleep 500
vlow low_src 0 0
rwe low_src we 500
rre low_src re 500
raddr0 low_src addr0 500
raddr1 low_src addr1 500
raddr2 low_src addr2 500
raddr3 low_src addr3 500
rdin0 low_src din0 500
rdin1 low_src din1 500
rdin2 low_src din2 500
rdin3 low_src din3 500
rdin4 low_src din4 500
rdin5 low_src din5 500
rdin6 low_src din6 500
rdin7 low_src din7 500
rdin8 low_src din8 500
rdin9 low_src din9 500
rdin10 low_src din10 500
rdin11 low_src din11 500
rdin12 low_src din12 500
rdin13 low_src din13 500
rdin14 low_src din14 500
rdin15 low_src din15 500

* switches and their drive, as in the macro
xsleep sleep clk ctrl_pre ctrl_park power_on power_off isolate_b pre park vddh_sleep 0 sleep_control
xswitch_vdd power_on power_off vdd_switch vdd_sw 0 vdd_switch
xswitch_read0 power_off vddh_read vddh_sw 0 vddh_switch
xswitch_read1 power_off vddh_read vddh_sw 0 vddh_switch
xswitch_ctrl0 power_off vddh_ctrl vddh_ctrl_sw 0 vddh_switch
xswitch_ctrl1 power_off vddh_ctrl vddh_ctrl_sw 0 vddh_switch
xswitch_ctrl2 power_off vddh_ctrl vddh_ctrl_sw 0 vddh_switch
xswitch_ctrl3 power_off vddh_ctrl vddh_ctrl_sw 0 vddh_switch

* control on its switched rail
* Its other outputs drive nothing here: in deep sleep every receiver is isolated, and a leakage
* bench needs no load on them.
xctrl clk we re addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ w0_0 w0_1 w0_2 w0_3 w0_4 w0_5 w0_6 w0_7 w0_8 w0_9 w0_10 w0_11 w0_12 w0_13 w0_14 w0_15
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9 w1_10 w1_11 w1_12 w1_13 w1_14 w1_15
+ ctrl_pre ctrl_park rd_start vddh_ctrl_sw 0 kalvault_ctrl

* row 0 and column 0 with its read path
xrow wsel0 rsel0 isolate_b wwl0 rwl0 vddh_row 0 wordline_driver
xwrite w0_0 w1_0 isolate_b bl blb vdd_write vddh_write 0 write_driver
xcol wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl blb rbl pre park vdd_sw vdd_cells 0 column
rtrim0 vddh_pins trim0 10k
rtrim1 vddh_pins trim1 10k
rtrim2 0 trim2 10k
vibias_supply ibias_supply 0 pwl(0 0 20n {vddh})
iibias ibias_supply ibias pwl(0 {ibias} 150n {ibias} 160n 0)
cbias_line ibias 0 200f
xdelay rd_start trim0 trim1 trim2 ibias strobe vdd_sw vddh_sw 0 strobe_delay
xsense rbl strobe q vdd_sw 0 sense_latch
xshift q dout power_off vdd_sw vddh_sw 0 level_shifter
cload_dout dout 0 10f

* Leakage of picoamperes is measured, so gmin and abstol sit far below it.
.options klu method=gear gmin=1e-18 abstol=1e-16
.tran 1n 21u 0 20n uic

* deep-sleep current, two windows once the rails have collapsed
.meas tran cells_a avg i(vdd_cells) from=11u to=16u
.meas tran cells_b avg i(vdd_cells) from=16u to=21u
.meas tran write_vdd_a avg i(vdd_write) from=11u to=16u
.meas tran write_vdd_b avg i(vdd_write) from=16u to=21u
.meas tran write_vddh_a avg i(vddh_write) from=11u to=16u
.meas tran write_vddh_b avg i(vddh_write) from=16u to=21u
.meas tran row_b avg i(vddh_row) from=16u to=21u
.meas tran sleep_b avg i(vddh_sleep) from=16u to=21u
.meas tran switch_vdd_a avg i(vdd_switch) from=11u to=16u
.meas tran switch_vdd_b avg i(vdd_switch) from=16u to=21u
.meas tran switch_read_b avg i(vddh_read) from=16u to=21u
.meas tran switch_ctrl_b avg i(vddh_ctrl) from=16u to=21u
.meas tran pins_b avg i(vddh_pins) from=16u to=21u

* per block, times its count in the macro, in pA
.meas tran cells_pa param='-16e12*cells_b'
.meas tran cells_early_pa param='-16e12*cells_a'
.meas tran write_drivers_pa param='-16e12*(write_vdd_b + write_vddh_b)'
.meas tran write_drivers_early_pa param='-16e12*(write_vdd_a + write_vddh_a)'
.meas tran wordline_drivers_pa param='-16e12*row_b'
.meas tran sleep_control_pa param='-1e12*sleep_b'
.meas tran vdd_switch_pa param='-1e12*switch_vdd_b'
.meas tran vdd_switch_early_pa param='-1e12*switch_vdd_a'
.meas tran vddh_switch_read_pa param='-1e12*switch_read_b'
.meas tran vddh_switch_control_pa param='-1e12*switch_ctrl_b'
.meas tran trim_pins_pa param='-1e12*pins_b'
.meas tran total_bit_pa param='(cells_pa + write_drivers_pa + wordline_drivers_pa + sleep_control_pa + vdd_switch_pa + vddh_switch_read_pa + vddh_switch_control_pa)/256'

* deep-sleep state, read at the end
.meas tran vdd_sw_v find v(vdd_sw) at=21u
.meas tran vddh_sw_v find v(vddh_sw) at=21u
.meas tran vddh_ctrl_v find v(vddh_ctrl_sw) at=21u
.meas tran power_on_v find v(power_on) at=21u
.meas tran power_off_v find v(power_off) at=21u
.meas tran isolate_b_v find v(isolate_b) at=21u
.meas tran wwl_v find v(wwl0) at=21u
.meas tran rwl_v find v(rwl0) at=21u
.meas tran bl_v find v(bl) at=21u
.meas tran blb_v find v(blb) at=21u
.meas tran park_v find v(park) at=21u
.meas tran pre_v find v(pre) at=21u
.meas tran dout_v find v(dout) at=21u

.end
