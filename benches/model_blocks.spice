* model blocks: strobe delay at each trim code, a column's read-0 and leakage, the latch's setup
* and delay, and the word-line rise, for the read-path model

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* clock and the read's select, through the control's own clock-phase gate
* rsel and every rd_start come from an hd nor2_1 of clk and an enable, as in the control, so
* that the strobe start's heavier load is timed against the word line's.
vclk clk_source 0 pulse(0 {vddh} 0 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 500
* the clock pins of the rest of the control and of sleep_control, less the nine gates here
cclk clk 0 {load_clock - 9*load_nor2_clock}
vread_n read_n 0 pwl(0 {vddh} 310n {vddh} 310.2n 0 389.8n 0 390n {vddh} 510n {vddh} 510.2n 0 589.8n 0 590n {vddh} 710n {vddh} 710.2n 0 789.8n 0 790n {vddh})
xrsel clk read_n 0 0 vddh vddh rsel sky130_fd_sc_hd__nor2_1

* column a, 100 ns cycles
* Row 0 is written 1 at 50 ns and read at 350 ns, written 0 and read at 550 ns, then written 1
* and read at 750 ns, so the latch's q (the stored bit) falls at 550 ns and rises at 750 ns.
* Its strobe comes from the code-7 line, the latest, so that the master has settled when it
* closes.
vwsel wsel_source 0 pwl(0 0 50n 0 50.2n {vddh} 99.8n {vddh} 100n 0 450n 0 450.2n {vddh} 499.8n {vddh} 500n 0 650n 0 650.2n {vddh} 699.8n {vddh} 700n 0)
vw0 w0_source 0 pwl(0 0 450n 0 450.2n {vddh} 499.8n {vddh} 500n 0)
vw1 w1_source 0 pwl(0 0 50n 0 50.2n {vddh} 99.8n {vddh} 100n 0 650n 0 650.2n {vddh} 699.8n {vddh} 700n 0)
vpre pre_source 0 pwl(0 0 300n 0 300.2n {vddh} 349.8n {vddh} 350n 0 500n 0 500.2n {vddh} 549.8n {vddh} 550n 0 700n 0 700.2n {vddh} 749.8n {vddh} 750n 0)
vpark park_source 0 pwl(0 {vddh} 299.8n {vddh} 300n 0 400n 0 400.2n {vddh} 499.8n {vddh} 500n 0 600n 0 600.2n {vddh} 699.8n {vddh} 700n 0 800n 0 800.2n {vddh})
rwsel wsel_source wsel 1k
rw0 w0_source w0 1k
rw1 w1_source w1 1k
rpre pre_source pre 1k
rpark park_source park 1k

xrow wsel rsel vddh wwl0 rwl0 vddh 0 wordline_driver
* the other 15 columns, each as its extracted netlist loads the lines
cwwl wwl0 0 {15*load_wwl}
crwl rwl0 0 {15*load_rwl}
xwrite w0 w1 vddh bl blb vdd vddh 0 write_driver
xcol_a wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl blb rbl_a pre park vdd vdd 0 column
xsense_a rbl_a strobe7 q_a vdd 0 sense_latch
xshift_a q_a dout_a 0 vdd vddh 0 level_shifter
cdout_a dout_a 0 10f

* strobe delay, one line a code, each with its own rd_start gate and bias line
xstart0 clk read_n 0 0 vddh vddh start0 sky130_fd_sc_hd__nor2_1
rtrim0_0 0 trim0_0 10k
rtrim0_1 0 trim0_1 10k
rtrim0_2 0 trim0_2 10k
ibias0 vddh ibias0 {ibias}
cbias_line0 ibias0 0 200f
xdelay0 start0 trim0_0 trim0_1 trim0_2 ibias0 strobe0 vdd vddh 0 strobe_delay
* 16 latches' strobe inputs and the wire across the array, and the start's wire
cstrobe0 strobe0 0 {16*load_strobe_latch + load_array_wire}
cstart0 start0 0 {load_array_wire}
xstart1 clk read_n 0 0 vddh vddh start1 sky130_fd_sc_hd__nor2_1
rtrim1_0 vddh trim1_0 10k
rtrim1_1 0 trim1_1 10k
rtrim1_2 0 trim1_2 10k
ibias1 vddh ibias1 {ibias}
cbias_line1 ibias1 0 200f
xdelay1 start1 trim1_0 trim1_1 trim1_2 ibias1 strobe1 vdd vddh 0 strobe_delay
* 16 latches' strobe inputs and the wire across the array, and the start's wire
cstrobe1 strobe1 0 {16*load_strobe_latch + load_array_wire}
cstart1 start1 0 {load_array_wire}
xstart2 clk read_n 0 0 vddh vddh start2 sky130_fd_sc_hd__nor2_1
rtrim2_0 0 trim2_0 10k
rtrim2_1 vddh trim2_1 10k
rtrim2_2 0 trim2_2 10k
ibias2 vddh ibias2 {ibias}
cbias_line2 ibias2 0 200f
xdelay2 start2 trim2_0 trim2_1 trim2_2 ibias2 strobe2 vdd vddh 0 strobe_delay
* 16 latches' strobe inputs and the wire across the array, and the start's wire
cstrobe2 strobe2 0 {16*load_strobe_latch + load_array_wire}
cstart2 start2 0 {load_array_wire}
xstart3 clk read_n 0 0 vddh vddh start3 sky130_fd_sc_hd__nor2_1
rtrim3_0 vddh trim3_0 10k
rtrim3_1 vddh trim3_1 10k
rtrim3_2 0 trim3_2 10k
ibias3 vddh ibias3 {ibias}
cbias_line3 ibias3 0 200f
xdelay3 start3 trim3_0 trim3_1 trim3_2 ibias3 strobe3 vdd vddh 0 strobe_delay
* 16 latches' strobe inputs and the wire across the array, and the start's wire
cstrobe3 strobe3 0 {16*load_strobe_latch + load_array_wire}
cstart3 start3 0 {load_array_wire}
xstart4 clk read_n 0 0 vddh vddh start4 sky130_fd_sc_hd__nor2_1
rtrim4_0 0 trim4_0 10k
rtrim4_1 0 trim4_1 10k
rtrim4_2 vddh trim4_2 10k
ibias4 vddh ibias4 {ibias}
cbias_line4 ibias4 0 200f
xdelay4 start4 trim4_0 trim4_1 trim4_2 ibias4 strobe4 vdd vddh 0 strobe_delay
* 16 latches' strobe inputs and the wire across the array, and the start's wire
cstrobe4 strobe4 0 {16*load_strobe_latch + load_array_wire}
cstart4 start4 0 {load_array_wire}
xstart5 clk read_n 0 0 vddh vddh start5 sky130_fd_sc_hd__nor2_1
rtrim5_0 vddh trim5_0 10k
rtrim5_1 0 trim5_1 10k
rtrim5_2 vddh trim5_2 10k
ibias5 vddh ibias5 {ibias}
cbias_line5 ibias5 0 200f
xdelay5 start5 trim5_0 trim5_1 trim5_2 ibias5 strobe5 vdd vddh 0 strobe_delay
* 16 latches' strobe inputs and the wire across the array, and the start's wire
cstrobe5 strobe5 0 {16*load_strobe_latch + load_array_wire}
cstart5 start5 0 {load_array_wire}
xstart6 clk read_n 0 0 vddh vddh start6 sky130_fd_sc_hd__nor2_1
rtrim6_0 0 trim6_0 10k
rtrim6_1 vddh trim6_1 10k
rtrim6_2 vddh trim6_2 10k
ibias6 vddh ibias6 {ibias}
cbias_line6 ibias6 0 200f
xdelay6 start6 trim6_0 trim6_1 trim6_2 ibias6 strobe6 vdd vddh 0 strobe_delay
* 16 latches' strobe inputs and the wire across the array, and the start's wire
cstrobe6 strobe6 0 {16*load_strobe_latch + load_array_wire}
cstart6 start6 0 {load_array_wire}
xstart7 clk read_n 0 0 vddh vddh start7 sky130_fd_sc_hd__nor2_1
rtrim7_0 vddh trim7_0 10k
rtrim7_1 vddh trim7_1 10k
rtrim7_2 vddh trim7_2 10k
ibias7 vddh ibias7 {ibias}
cbias_line7 ibias7 0 200f
xdelay7 start7 trim7_0 trim7_1 trim7_2 ibias7 strobe7 vdd vddh 0 strobe_delay
* 15 latches' strobe inputs and the wire, beside the column's own latch, and the start's wire
cstrobe7 strobe7 0 {15*load_strobe_latch + load_array_wire}
cstart7 start7 0 {load_array_wire}

* column b, leakage
* Rows 1 to 15 are written 0 at 50 ns and row 0 1 at 150 ns, the worst read of a 1: every other
* read stack has its q-gated device on. From 300 ns row 0's RWL is up and vrbl holds the RBL at
* vdd, so its current is the leakage, then ramps it to ground over 20 ns for the charge.
vwwl_rest wwl_rest_source 0 pwl(0 0 50n 0 50.2n {vddh} 99.8n {vddh} 100n 0)
vwwl_b0 wwl_b0_source 0 pwl(0 0 150n 0 150.2n {vddh} 199.8n {vddh} 200n 0)
vw0_b w0_b_source 0 pwl(0 0 50n 0 50.2n {vddh} 99.8n {vddh} 100n 0)
vw1_b w1_b_source 0 pwl(0 0 150n 0 150.2n {vddh} 199.8n {vddh} 200n 0)
vrwl_b0 rwl_b0_source 0 pwl(0 0 300n 0 300.2n {vddh})
rwwl_rest wwl_rest_source wwl_rest 1k
rwwl_b0 wwl_b0_source wwl_b0 1k
rw0_b w0_b_source w0_b 1k
rw1_b w1_b_source w1_b 1k
rrwl_b0 rwl_b0_source rwl_b0 1k
xwrite_b w0_b w1_b vddh bl_b blb_b vdd vddh 0 write_driver
xcol_b wwl_b0 wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest rwl_b0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl_b blb_b rbl_b 0 0 vdd vdd 0 column
vrbl rbl_b 0 pwl(0 {vdd} 900n {vdd} 920n 0)
xsense_b rbl_b 0 q_b vdd 0 sense_latch

* latch alone: the sense stage's switching point on a slow ramp, and the master's settling
* after a 1 ns fall with the strobe low
vtrip trip_source 0 pwl(0 {vdd} 930n 0)
rtrip trip_source rbl_trip 2k
xtrip rbl_trip 0 q_trip vdd 0 sense_latch
xshift_trip q_trip dout_trip 0 vdd vddh 0 level_shifter
cdout_trip dout_trip 0 10f
vsetup setup_source 0 pwl(0 {vdd} 300n {vdd} 301n 0)
rsetup setup_source rbl_setup 2k
csetup rbl_setup 0 {load_rbl}
xsetup rbl_setup 0 q_setup vdd 0 sense_latch
xshift_setup q_setup dout_setup 0 vdd vddh 0 level_shifter
cdout_setup dout_setup 0 10f
