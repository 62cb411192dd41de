* standby_split: vddh standby current of each vddh block, times its count in the macro

.include ../../netlist/qsram_cell.spice
.include ../../netlist/column.spice
.include ../../netlist/wordline_driver.spice
.include ../../netlist/write_driver.spice
.include ../../netlist/sense_latch.spice
.include ../../netlist/strobe_delay.spice
.include ../../netlist/level_shifter.spice
.include ../../build/kalvault_ctrl.spice

.param ibias=0.5u

* supplies, one vddh source a block
vdd vdd 0 pwl(0 0 20n {vdd})
vdd_delay vdd_delay 0 pwl(0 0 20n {vdd})
vddh_pins vddh_pins 0 pwl(0 0 20n {vddh})
vddh_row vddh_row 0 pwl(0 0 20n {vddh})
vddh_write vddh_write 0 pwl(0 0 20n {vddh})
vddh_shift0 vddh_shift0 0 pwl(0 0 20n {vddh})
vddh_shift1 vddh_shift1 0 pwl(0 0 20n {vddh})
vddh_delay vddh_delay 0 pwl(0 0 20n {vddh})
vddh_ctrl vddh_ctrl 0 pwl(0 0 20n {vddh})

* one idle cycle, we and re low, then clk stops low
vclk clk_src 0 pwl(0 0 50n 0 50.2n {vddh} 100n {vddh} 100.2n 0)
rclk clk_src clk 500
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

* control
xctrl clk we re addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ w0_0 w0_1 w0_2 w0_3 w0_4 w0_5 w0_6 w0_7 w0_8 w0_9 w0_10 w0_11 w0_12 w0_13 w0_14 w0_15
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9 w1_10 w1_11 w1_12 w1_13 w1_14 w1_15
+ pre park rd_start vddh_ctrl 0 kalvault_ctrl

* control outputs with no block here, driver inputs and wire
cwsel1 wsel1 0 4f
cwsel2 wsel2 0 4f
cwsel3 wsel3 0 4f
cwsel4 wsel4 0 4f
cwsel5 wsel5 0 4f
cwsel6 wsel6 0 4f
cwsel7 wsel7 0 4f
cwsel8 wsel8 0 4f
cwsel9 wsel9 0 4f
cwsel10 wsel10 0 4f
cwsel11 wsel11 0 4f
cwsel12 wsel12 0 4f
cwsel13 wsel13 0 4f
cwsel14 wsel14 0 4f
cwsel15 wsel15 0 4f
crsel1 rsel1 0 4f
crsel2 rsel2 0 4f
crsel3 rsel3 0 4f
crsel4 rsel4 0 4f
crsel5 rsel5 0 4f
crsel6 rsel6 0 4f
crsel7 rsel7 0 4f
crsel8 rsel8 0 4f
crsel9 rsel9 0 4f
crsel10 rsel10 0 4f
crsel11 rsel11 0 4f
crsel12 rsel12 0 4f
crsel13 rsel13 0 4f
crsel14 rsel14 0 4f
crsel15 rsel15 0 4f
cw0_1 w0_1 0 4f
cw0_2 w0_2 0 4f
cw0_3 w0_3 0 4f
cw0_4 w0_4 0 4f
cw0_5 w0_5 0 4f
cw0_6 w0_6 0 4f
cw0_7 w0_7 0 4f
cw0_8 w0_8 0 4f
cw0_9 w0_9 0 4f
cw0_10 w0_10 0 4f
cw0_11 w0_11 0 4f
cw0_12 w0_12 0 4f
cw0_13 w0_13 0 4f
cw0_14 w0_14 0 4f
cw0_15 w0_15 0 4f
cw1_1 w1_1 0 4f
cw1_2 w1_2 0 4f
cw1_3 w1_3 0 4f
cw1_4 w1_4 0 4f
cw1_5 w1_5 0 4f
cw1_6 w1_6 0 4f
cw1_7 w1_7 0 4f
cw1_8 w1_8 0 4f
cw1_9 w1_9 0 4f
cw1_10 w1_10 0 4f
cw1_11 w1_11 0 4f
cw1_12 w1_12 0 4f
cw1_13 w1_13 0 4f
cw1_14 w1_14 0 4f
cw1_15 w1_15 0 4f
* the other 15 columns' precharge and park gates
cpre pre 0 {15*load_pre}
cpark park 0 {15*load_park}

* row 0 and column 0, driven by the control
xrow wsel0 rsel0 vddh_row wwl0 rwl0 vddh_row 0 wordline_driver
xwrite w0_0 w1_0 vddh_write bl blb vdd vddh_write 0 write_driver
xcol wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl blb rbl pre park vdd vdd 0 column
cwire_wsel wsel0 0 2f
cwire_rsel rsel0 0 2f
cwl wwl0 0 {15*load_wwl}
crwl rwl0 0 {15*load_rwl}

* delay line at code 3, ibias stopped after the idle cycle
* The bias line carries 200 fF, as a real one would.
cstart rd_start 0 {load_array_wire}
rtrim0 vddh_pins trim0 10k
rtrim1 vddh_pins trim1 10k
rtrim2 0 trim2 10k
vibias_supply ibias_supply 0 pwl(0 0 20n {vddh})
iibias ibias_supply ibias pwl(0 {ibias} 150n {ibias} 160n 0)
cbias_line ibias 0 200f
xdelay rd_start trim0 trim1 trim2 ibias strobe vdd_delay vddh_delay 0 strobe_delay
xsense rbl strobe q vdd 0 sense_latch
* the other 15 latches' strobe inputs and wire
cstrobe strobe 0 {15*load_strobe_latch + load_array_wire}

* level shifters holding 0 and 1, fed as from a latch output
vin1 in1_src 0 pwl(0 0 20n {vdd})
rin0 0 in0 2k
rin1 in1_src in1 2k
xshift0 in0 out0 0 vdd vddh_shift0 0 level_shifter
xshift1 in1 out1 0 vdd vddh_shift1 0 level_shifter
cout0 out0 0 10f
cout1 out1 0 10f

* Leakage of picoamperes is measured, so gmin and abstol sit far below it.
.options klu method=gear gmin=1e-18 abstol=1e-16
.tran 1n 20u uic

* standby current, two windows after the state has settled
.meas tran row_a avg i(vddh_row) from=10u to=15u
.meas tran row_b avg i(vddh_row) from=15u to=20u
.meas tran write_a avg i(vddh_write) from=10u to=15u
.meas tran write_b avg i(vddh_write) from=15u to=20u
.meas tran shift0_a avg i(vddh_shift0) from=10u to=15u
.meas tran shift0_b avg i(vddh_shift0) from=15u to=20u
.meas tran shift1_a avg i(vddh_shift1) from=10u to=15u
.meas tran shift1_b avg i(vddh_shift1) from=15u to=20u
.meas tran delay_a avg i(vddh_delay) from=10u to=15u
.meas tran delay_b avg i(vddh_delay) from=15u to=20u
.meas tran ctrl_a avg i(vddh_ctrl) from=10u to=15u
.meas tran ctrl_b avg i(vddh_ctrl) from=15u to=20u
.meas tran delay_vdd_b avg i(vdd_delay) from=15u to=20u

* per block, times its count in the macro
.meas tran wordline_drivers_na param='-16e9*row_b'
.meas tran write_drivers_na param='-16e9*write_b'
.meas tran level_shifters_0_na param='-16e9*shift0_b'
.meas tran level_shifters_1_na param='-16e9*shift1_b'
.meas tran strobe_delay_na param='-1e9*delay_b'
.meas tran control_na param='-1e9*ctrl_b'
.meas tran vddh_total_na param='wordline_drivers_na + write_drivers_na + max(level_shifters_0_na, level_shifters_1_na) + strobe_delay_na + control_na'
.meas tran vddh_total_early_na param='-1e9*(16*(row_a + write_a + min(shift0_a, shift1_a)) + delay_a + ctrl_a)'
.meas tran strobe_delay_vdd_na param='-1e9*delay_vdd_b'

* standby state, read at the end
.meas tran wwl_v find v(wwl0) at=20u
.meas tran rwl_v find v(rwl0) at=20u
.meas tran bl_v find v(bl) at=20u
.meas tran blb_v find v(blb) at=20u
.meas tran strobe_v find v(strobe) at=20u
.meas tran out0_v find v(out0) at=20u
.meas tran out1_v find v(out1) at=20u

.end
