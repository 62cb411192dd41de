* strobe_delay: strobe delay at each trim code against the read-0 time of a column

.include ../../netlist/qsram_cell.spice
.include ../../netlist/column.spice
.include ../../netlist/wordline_driver.spice
.include ../../netlist/write_driver.spice
.include ../../netlist/sense_latch.spice
.include ../../netlist/strobe_delay.spice
.include ../../netlist/level_shifter.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vdelay vdd_delay 0 {vdd}
* the code-3 line on supplies of its own, for its energy a read
vdelay3 vdd_delay3 0 {vdd}
vddh_delay3 vddh_delay3 0 {vddh}

* row 0 written to 0 in the first cycle, then 1 us of standby and two reads 100 ns apart
vwrite wsel_src 0 pwl(0 0 50n 0 50.2n {vddh} 99.8n {vddh} 100n 0)
vw0 w0_src 0 pwl(0 0 50n 0 50.2n {vddh} 99.8n {vddh} 100n 0)
vread rsel_src 0 pwl(0 0 1150n 0 1150.2n {vddh} 1199.8n {vddh} 1200n 0 1250n 0 1250.2n {vddh} 1299.8n {vddh} 1300n 0)
vpre pre_src 0 pwl(0 0 1100n 0 1100.2n {vddh} 1149.8n {vddh} 1150n 0 1200n 0 1200.2n {vddh} 1249.8n {vddh} 1250n 0)
vpark park_src 0 pwl(0 {vddh} 1099.8n {vddh} 1100n 0)
rwrite wsel_src wsel 1k
rw0 w0_src w0 1k
rread rsel_src rsel 1k
rpre pre_src pre 1k
rpark park_src park 1k

xrow wsel rsel vddh wwl0 rwl0 vddh 0 wordline_driver
* the other 15 columns, each as its extracted netlist loads the lines
cwl wwl0 0 {15*load_wwl}
crwl rwl0 0 {15*load_rwl}
cpre pre 0 {15*load_pre}
cpark park 0 {15*load_park}
xwrite w0 0 vddh bl blb vdd vddh 0 write_driver
xcol wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl blb rbl pre park vdd vdd 0 column
xsense rbl strobe3 q vdd 0 sense_latch
xshift q dout 0 vdd vddh 0 level_shifter
cdout dout 0 10f

* one delay line a trim code, all with the same rd_start edge and a bias source each
* Each start and strobe runs the array's width, each strobe drives 16 latches, and each bias line
* carries 200 fF. ibias is off from the start, so each line begins drained, as
* after a standby long enough to empty it, and returns a wake time before the first read.

rstart0 rsel_src start0 1k
rtrim0_0 0 trim0_0 10k
rtrim0_1 0 trim0_1 10k
rtrim0_2 0 trim0_2 10k
ibias0 vddh ibias0 pwl(0 0 {1150n-wake} 0 {1160n-wake} {ibias})
cbias_line0 ibias0 0 200f
xdelay0 start0 trim0_0 trim0_1 trim0_2 ibias0 strobe0 vdd_delay vddh 0 strobe_delay
cload0 strobe0 0 {16*load_strobe_latch + load_array_wire}
cwire_start0 start0 0 {load_array_wire}

rstart1 rsel_src start1 1k
rtrim1_0 vddh trim1_0 10k
rtrim1_1 0 trim1_1 10k
rtrim1_2 0 trim1_2 10k
ibias1 vddh ibias1 pwl(0 0 {1150n-wake} 0 {1160n-wake} {ibias})
cbias_line1 ibias1 0 200f
xdelay1 start1 trim1_0 trim1_1 trim1_2 ibias1 strobe1 vdd_delay vddh 0 strobe_delay
cload1 strobe1 0 {16*load_strobe_latch + load_array_wire}
cwire_start1 start1 0 {load_array_wire}

rstart2 rsel_src start2 1k
rtrim2_0 0 trim2_0 10k
rtrim2_1 vddh trim2_1 10k
rtrim2_2 0 trim2_2 10k
ibias2 vddh ibias2 pwl(0 0 {1150n-wake} 0 {1160n-wake} {ibias})
cbias_line2 ibias2 0 200f
xdelay2 start2 trim2_0 trim2_1 trim2_2 ibias2 strobe2 vdd_delay vddh 0 strobe_delay
cload2 strobe2 0 {16*load_strobe_latch + load_array_wire}
cwire_start2 start2 0 {load_array_wire}

rstart3 rsel_src start3 1k
rtrim3_0 vddh trim3_0 10k
rtrim3_1 vddh trim3_1 10k
rtrim3_2 0 trim3_2 10k
ibias3 vddh ibias3 pwl(0 0 {1150n-wake} 0 {1160n-wake} {ibias})
cbias_line3 ibias3 0 200f
xdelay3 start3 trim3_0 trim3_1 trim3_2 ibias3 strobe3 vdd_delay3 vddh_delay3 0 strobe_delay
* code 3 also drives the column's latch
cload3 strobe3 0 {15*load_strobe_latch + load_array_wire}
cwire_start3 start3 0 {load_array_wire}

rstart4 rsel_src start4 1k
rtrim4_0 0 trim4_0 10k
rtrim4_1 0 trim4_1 10k
rtrim4_2 vddh trim4_2 10k
ibias4 vddh ibias4 pwl(0 0 {1150n-wake} 0 {1160n-wake} {ibias})
cbias_line4 ibias4 0 200f
xdelay4 start4 trim4_0 trim4_1 trim4_2 ibias4 strobe4 vdd_delay vddh 0 strobe_delay
cload4 strobe4 0 {16*load_strobe_latch + load_array_wire}
cwire_start4 start4 0 {load_array_wire}

rstart5 rsel_src start5 1k
rtrim5_0 vddh trim5_0 10k
rtrim5_1 0 trim5_1 10k
rtrim5_2 vddh trim5_2 10k
ibias5 vddh ibias5 pwl(0 0 {1150n-wake} 0 {1160n-wake} {ibias})
cbias_line5 ibias5 0 200f
xdelay5 start5 trim5_0 trim5_1 trim5_2 ibias5 strobe5 vdd_delay vddh 0 strobe_delay
cload5 strobe5 0 {16*load_strobe_latch + load_array_wire}
cwire_start5 start5 0 {load_array_wire}

rstart6 rsel_src start6 1k
rtrim6_0 0 trim6_0 10k
rtrim6_1 vddh trim6_1 10k
rtrim6_2 vddh trim6_2 10k
ibias6 vddh ibias6 pwl(0 0 {1150n-wake} 0 {1160n-wake} {ibias})
cbias_line6 ibias6 0 200f
xdelay6 start6 trim6_0 trim6_1 trim6_2 ibias6 strobe6 vdd_delay vddh 0 strobe_delay
cload6 strobe6 0 {16*load_strobe_latch + load_array_wire}
cwire_start6 start6 0 {load_array_wire}

rstart7 rsel_src start7 1k
rtrim7_0 vddh trim7_0 10k
rtrim7_1 vddh trim7_1 10k
rtrim7_2 vddh trim7_2 10k
ibias7 vddh ibias7 pwl(0 0 {1150n-wake} 0 {1160n-wake} {ibias})
cbias_line7 ibias7 0 200f
xdelay7 start7 trim7_0 trim7_1 trim7_2 ibias7 strobe7 vdd_delay vddh 0 strobe_delay
cload7 strobe7 0 {16*load_strobe_latch + load_array_wire}
cwire_start7 start7 0 {load_array_wire}

.param ibias=0.5u
.param wake=400n

* Without a largest step ngspice takes the print step as one, 20 ps over 1.3 us. The settings of
* read_window gave every delay here within 3 ps of that run at tt, in a sixtieth of the time.
.options klu method=gear chgtol=1e-16 bypass=1
.tran 20p 1300n 0 8n

* read-0 time, second read
.meas tran t_read0 trig v(rwl0) val={vddh/2} rise=1 td=1240n targ v(xsense.sense) val={vdd/2} rise=1 td=1240n
.meas tran t_read0_ns param='t_read0*1e9'

.meas tran t_first0 trig v(start0) val={vddh/2} rise=1 td=1140n targ v(strobe0) val={vdd/2} rise=1 td=1140n
.meas tran t_later0 trig v(start0) val={vddh/2} rise=1 td=1240n targ v(strobe0) val={vdd/2} rise=1 td=1240n
.meas tran t_first1 trig v(start1) val={vddh/2} rise=1 td=1140n targ v(strobe1) val={vdd/2} rise=1 td=1140n
.meas tran t_later1 trig v(start1) val={vddh/2} rise=1 td=1240n targ v(strobe1) val={vdd/2} rise=1 td=1240n
.meas tran t_first2 trig v(start2) val={vddh/2} rise=1 td=1140n targ v(strobe2) val={vdd/2} rise=1 td=1140n
.meas tran t_later2 trig v(start2) val={vddh/2} rise=1 td=1240n targ v(strobe2) val={vdd/2} rise=1 td=1240n
.meas tran t_first3 trig v(start3) val={vddh/2} rise=1 td=1140n targ v(strobe3) val={vdd/2} rise=1 td=1140n
.meas tran t_later3 trig v(start3) val={vddh/2} rise=1 td=1240n targ v(strobe3) val={vdd/2} rise=1 td=1240n
.meas tran t_first4 trig v(start4) val={vddh/2} rise=1 td=1140n targ v(strobe4) val={vdd/2} rise=1 td=1140n
.meas tran t_later4 trig v(start4) val={vddh/2} rise=1 td=1240n targ v(strobe4) val={vdd/2} rise=1 td=1240n
.meas tran t_first5 trig v(start5) val={vddh/2} rise=1 td=1140n targ v(strobe5) val={vdd/2} rise=1 td=1140n
.meas tran t_later5 trig v(start5) val={vddh/2} rise=1 td=1240n targ v(strobe5) val={vdd/2} rise=1 td=1240n
.meas tran t_first6 trig v(start6) val={vddh/2} rise=1 td=1140n targ v(strobe6) val={vdd/2} rise=1 td=1140n
.meas tran t_later6 trig v(start6) val={vddh/2} rise=1 td=1240n targ v(strobe6) val={vdd/2} rise=1 td=1240n
.meas tran t_first7 trig v(start7) val={vddh/2} rise=1 td=1140n targ v(strobe7) val={vdd/2} rise=1 td=1140n
.meas tran t_later7 trig v(start7) val={vddh/2} rise=1 td=1240n targ v(strobe7) val={vdd/2} rise=1 td=1240n

* strobe from the read word line, the edge that the read-0 time starts from
.meas tran t_rwl_later0 trig v(rwl0) val={vddh/2} rise=1 td=1240n targ v(strobe0) val={vdd/2} rise=1 td=1240n
.meas tran t_rwl_later1 trig v(rwl0) val={vddh/2} rise=1 td=1240n targ v(strobe1) val={vdd/2} rise=1 td=1240n
.meas tran t_rwl_later2 trig v(rwl0) val={vddh/2} rise=1 td=1240n targ v(strobe2) val={vdd/2} rise=1 td=1240n
.meas tran t_rwl_later3 trig v(rwl0) val={vddh/2} rise=1 td=1240n targ v(strobe3) val={vdd/2} rise=1 td=1240n
.meas tran t_rwl_later4 trig v(rwl0) val={vddh/2} rise=1 td=1240n targ v(strobe4) val={vdd/2} rise=1 td=1240n
.meas tran t_rwl_later5 trig v(rwl0) val={vddh/2} rise=1 td=1240n targ v(strobe5) val={vdd/2} rise=1 td=1240n
.meas tran t_rwl_later6 trig v(rwl0) val={vddh/2} rise=1 td=1240n targ v(strobe6) val={vdd/2} rise=1 td=1240n
.meas tran t_rwl_later7 trig v(rwl0) val={vddh/2} rise=1 td=1240n targ v(strobe7) val={vdd/2} rise=1 td=1240n

.meas tran t_strobe0_ns param='t_later0*1e9'
.meas tran t_strobe1_ns param='t_later1*1e9'
.meas tran t_strobe2_ns param='t_later2*1e9'
.meas tran t_strobe3_ns param='t_later3*1e9'
.meas tran t_strobe4_ns param='t_later4*1e9'
.meas tran t_strobe5_ns param='t_later5*1e9'
.meas tran t_strobe6_ns param='t_later6*1e9'
.meas tran t_strobe7_ns param='t_later7*1e9'
.meas tran t_rwl_strobe0_ns param='t_rwl_later0*1e9'
.meas tran t_rwl_strobe1_ns param='t_rwl_later1*1e9'
.meas tran t_rwl_strobe2_ns param='t_rwl_later2*1e9'
.meas tran t_rwl_strobe3_ns param='t_rwl_later3*1e9'
.meas tran t_rwl_strobe4_ns param='t_rwl_later4*1e9'
.meas tran t_rwl_strobe5_ns param='t_rwl_later5*1e9'
.meas tran t_rwl_strobe6_ns param='t_rwl_later6*1e9'
.meas tran t_rwl_strobe7_ns param='t_rwl_later7*1e9'
.meas tran ratio0 param='t_rwl_later0/t_read0'
.meas tran ratio1 param='t_rwl_later1/t_read0'
.meas tran ratio2 param='t_rwl_later2/t_read0'
.meas tran ratio3 param='t_rwl_later3/t_read0'
.meas tran ratio4 param='t_rwl_later4/t_read0'
.meas tran ratio5 param='t_rwl_later5/t_read0'
.meas tran ratio6 param='t_rwl_later6/t_read0'
.meas tran ratio7 param='t_rwl_later7/t_read0'
.meas tran first_vs_later_pct param='100*max(max(max(max(max(max(max(abs(t_first0/t_later0-1), abs(t_first1/t_later1-1)), abs(t_first2/t_later2-1)), abs(t_first3/t_later3-1)), abs(t_first4/t_later4-1)), abs(t_first5/t_later5-1)), abs(t_first6/t_later6-1)), abs(t_first7/t_later7-1))'

* bias line at the first read against a later one, and its charge time C*V/I
.meas tran vbias_first find v(ibias3) at=1150n
.meas tran vbias_later find v(ibias3) at=1250n
.meas tran vbias_first_pct param='100*(vbias_first/vbias_later - 1)'
.meas tran t_charge_ns param='1e9*200e-15*vbias_later/ibias'

* read data, a stored 0
.meas tran q_read find v(q) at=1295n

* supply current of the eight lines in standby, per line
.meas tran i_standby avg i(vdelay) from=900n to=1100n
.meas tran i_standby3 avg i(vdelay3) from=900n to=1100n
.meas tran i_standby_na param='-1e9*(i_standby + i_standby3)/8'

* energy of the code-3 line over the second read's cycle, which restores the first read's ramp
.meas tran q_read_vdd integ i(vdelay3) from=1200n to=1300n
.meas tran q_read_vddh integ i(vddh_delay3) from=1200n to=1300n
.meas tran e_read_vdd_pj param='-1e12*q_read_vdd*vdd'
.meas tran e_read_vddh_pj param='-1e12*q_read_vddh*vddh'

.end
