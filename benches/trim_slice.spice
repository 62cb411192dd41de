* trim slice: column 0 of the macro with its read path, driven by the trim search in d_cosim
* Included by benches/macro.py after the models, the cells and the parameters vdd and vddh.

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vibias_supply ibias_supply 0 {vddh}
iibias ibias_supply ibias {ibias}

* clock and reset
vclk clk_source 0 pulse(0 {vddh} 100n 200p 200p 49.8n 100n)
rclk clk_source clk 500
* The reset falls and rises again so the search sees an edge whatever its start-up value.
vrst rst_source 0 pwl(0 {vddh} 20n {vddh} 20.2n 0 50n 0 50.2n {vddh})
rrst rst_source rst 500

* search and control
aclk_in [clk rst dout] [clk_d rst_d dout_d] to_logic
* One threshold: a pass through the unknown state would count as an extra clock edge.
.model to_logic adc_bridge in_low={0.5*vddh} in_high={0.5*vddh} rise_delay=10p fall_delay=10p
asearch [clk_d rst_d dout_d]
+ [wsel0_d wsel1_d wsel2_d wsel3_d wsel4_d wsel5_d wsel6_d wsel7_d wsel8_d wsel9_d wsel10_d wsel11_d wsel12_d wsel13_d wsel14_d wsel15_d
+ rsel0_d rsel1_d rsel2_d rsel3_d rsel4_d rsel5_d rsel6_d rsel7_d rsel8_d rsel9_d rsel10_d rsel11_d rsel12_d rsel13_d rsel14_d rsel15_d
+ w0_d w1_d pre_d park_d rd_start_d trim0_d trim1_d trim2_d done_d fail_d] search
.model search d_cosim simulation="ivlng" sim_args=["{cosim}"] delay=100p

* Outputs leave as 1.8 V edges through the output resistance of a small gate.
aout [wsel0_d wsel1_d wsel2_d wsel3_d wsel4_d wsel5_d wsel6_d wsel7_d wsel8_d wsel9_d wsel10_d wsel11_d wsel12_d wsel13_d wsel14_d wsel15_d rsel0_d rsel1_d rsel2_d rsel3_d rsel4_d rsel5_d rsel6_d rsel7_d rsel8_d rsel9_d rsel10_d rsel11_d rsel12_d rsel13_d rsel14_d rsel15_d w0_d w1_d pre_d park_d rd_start_d trim0_d trim1_d trim2_d done_d fail_d]
+ [wsel0_o wsel1_o wsel2_o wsel3_o wsel4_o wsel5_o wsel6_o wsel7_o wsel8_o wsel9_o wsel10_o wsel11_o wsel12_o wsel13_o wsel14_o wsel15_o rsel0_o rsel1_o rsel2_o rsel3_o rsel4_o rsel5_o rsel6_o rsel7_o rsel8_o rsel9_o rsel10_o rsel11_o rsel12_o rsel13_o rsel14_o rsel15_o w0_o w1_o pre_o park_o rd_start_o trim0_o trim1_o trim2_o done fail] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddh} t_rise=200p t_fall=200p
rwsel0 wsel0_o wsel0 1k
rwsel1 wsel1_o wsel1 1k
rwsel2 wsel2_o wsel2 1k
rwsel3 wsel3_o wsel3 1k
rwsel4 wsel4_o wsel4 1k
rwsel5 wsel5_o wsel5 1k
rwsel6 wsel6_o wsel6 1k
rwsel7 wsel7_o wsel7 1k
rwsel8 wsel8_o wsel8 1k
rwsel9 wsel9_o wsel9 1k
rwsel10 wsel10_o wsel10 1k
rwsel11 wsel11_o wsel11 1k
rwsel12 wsel12_o wsel12 1k
rwsel13 wsel13_o wsel13 1k
rwsel14 wsel14_o wsel14 1k
rwsel15 wsel15_o wsel15 1k
rrsel0 rsel0_o rsel0 1k
rrsel1 rsel1_o rsel1 1k
rrsel2 rsel2_o rsel2 1k
rrsel3 rsel3_o rsel3 1k
rrsel4 rsel4_o rsel4 1k
rrsel5 rsel5_o rsel5 1k
rrsel6 rsel6_o rsel6 1k
rrsel7 rsel7_o rsel7 1k
rrsel8 rsel8_o rsel8 1k
rrsel9 rsel9_o rsel9 1k
rrsel10 rsel10_o rsel10 1k
rrsel11 rsel11_o rsel11 1k
rrsel12 rsel12_o rsel12 1k
rrsel13 rsel13_o rsel13 1k
rrsel14 rsel14_o rsel14 1k
rrsel15 rsel15_o rsel15 1k
rw0 w0_o w0 1k
rw1 w1_o w1 1k
rpre pre_o pre 1k
rpark park_o park 1k
rrd_start rd_start_o rd_start 1k
rtrim0 trim0_o trim0 1k
rtrim1 trim1_o trim1 1k
rtrim2 trim2_o trim2 1k

* one column with its drivers and read path
xrow0 wsel0 rsel0 vddh wwl0 rwl0 vddh 0 wordline_driver
xrow1 wsel1 rsel1 vddh wwl1 rwl1 vddh 0 wordline_driver
xrow2 wsel2 rsel2 vddh wwl2 rwl2 vddh 0 wordline_driver
xrow3 wsel3 rsel3 vddh wwl3 rwl3 vddh 0 wordline_driver
xrow4 wsel4 rsel4 vddh wwl4 rwl4 vddh 0 wordline_driver
xrow5 wsel5 rsel5 vddh wwl5 rwl5 vddh 0 wordline_driver
xrow6 wsel6 rsel6 vddh wwl6 rwl6 vddh 0 wordline_driver
xrow7 wsel7 rsel7 vddh wwl7 rwl7 vddh 0 wordline_driver
xrow8 wsel8 rsel8 vddh wwl8 rwl8 vddh 0 wordline_driver
xrow9 wsel9 rsel9 vddh wwl9 rwl9 vddh 0 wordline_driver
xrow10 wsel10 rsel10 vddh wwl10 rwl10 vddh 0 wordline_driver
xrow11 wsel11 rsel11 vddh wwl11 rwl11 vddh 0 wordline_driver
xrow12 wsel12 rsel12 vddh wwl12 rwl12 vddh 0 wordline_driver
xrow13 wsel13 rsel13 vddh wwl13 rwl13 vddh 0 wordline_driver
xrow14 wsel14 rsel14 vddh wwl14 rwl14 vddh 0 wordline_driver
xrow15 wsel15 rsel15 vddh wwl15 rwl15 vddh 0 wordline_driver
xwrite w0 w1 vddh bl blb vdd vddh 0 write_driver
xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ bl blb rbl pre park vdd vdd 0 column
xstrobe rd_start trim0 trim1 trim2 ibias strobe vdd vddh 0 strobe_delay
xsense rbl strobe q vdd 0 sense_latch
xshift q dout 0 vdd vddh 0 level_shifter

* the other 15 columns as load, each as its extracted netlist loads the lines
cload_wwl0 wwl0 0 {15*load_wwl}
cload_wwl1 wwl1 0 {15*load_wwl}
cload_wwl2 wwl2 0 {15*load_wwl}
cload_wwl3 wwl3 0 {15*load_wwl}
cload_wwl4 wwl4 0 {15*load_wwl}
cload_wwl5 wwl5 0 {15*load_wwl}
cload_wwl6 wwl6 0 {15*load_wwl}
cload_wwl7 wwl7 0 {15*load_wwl}
cload_wwl8 wwl8 0 {15*load_wwl}
cload_wwl9 wwl9 0 {15*load_wwl}
cload_wwl10 wwl10 0 {15*load_wwl}
cload_wwl11 wwl11 0 {15*load_wwl}
cload_wwl12 wwl12 0 {15*load_wwl}
cload_wwl13 wwl13 0 {15*load_wwl}
cload_wwl14 wwl14 0 {15*load_wwl}
cload_wwl15 wwl15 0 {15*load_wwl}
cload_rwl0 rwl0 0 {15*load_rwl}
cload_rwl1 rwl1 0 {15*load_rwl}
cload_rwl2 rwl2 0 {15*load_rwl}
cload_rwl3 rwl3 0 {15*load_rwl}
cload_rwl4 rwl4 0 {15*load_rwl}
cload_rwl5 rwl5 0 {15*load_rwl}
cload_rwl6 rwl6 0 {15*load_rwl}
cload_rwl7 rwl7 0 {15*load_rwl}
cload_rwl8 rwl8 0 {15*load_rwl}
cload_rwl9 rwl9 0 {15*load_rwl}
cload_rwl10 rwl10 0 {15*load_rwl}
cload_rwl11 rwl11 0 {15*load_rwl}
cload_rwl12 rwl12 0 {15*load_rwl}
cload_rwl13 rwl13 0 {15*load_rwl}
cload_rwl14 rwl14 0 {15*load_rwl}
cload_rwl15 rwl15 0 {15*load_rwl}
* The strobe drives 16 latches and the start reaches the delay line, each across the array.
cload_strobe strobe 0 {15*load_strobe_latch + load_array_wire}
cwire_start rd_start 0 {load_array_wire}
cwire_q q 0 1f
cload_dout dout 0 10f
cload_pre pre 0 {15*load_pre}
cload_park park 0 {15*load_park}
