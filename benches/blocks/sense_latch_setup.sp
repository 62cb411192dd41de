* sense_latch_setup: setup time of the latch, a cell's read 0 strobed at stepped delays

.include ../../netlist/qsram_cell.spice
.include ../../netlist/sense_latch.spice
.include ../../netlist/level_shifter.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* one case: a cell written 0, its read bitline precharged and a 1 latched, then the read
* The strobe rises a delay after the read word line, both taken at the source's half swing.
.subckt setup_case vdd vddh delay=0
vwwl wwl_src 0 pwl(0 0 0.5n 0 0.7n {vddh} 1.8n {vddh} 2n 0)
rwwl wwl_src wwl 1k
vblb blb_src 0 pwl(0 {vdd} 0.3n {vdd} 0.5n 0 2.2n 0 2.4n {vdd})
rblb blb_src blb 1k
xcell wwl rwl vdd blb rbl vdd 0 qsram_cell

* the column's precharge device, and the rest of the column on the read bitline
vpre pre_src 0 pwl(0 {vddh} 7.6n {vddh} 7.8n 0)
rpre pre_src pre 1k
xpre vdd pre rbl 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
crbl rbl 0 {load_rbl}
vrwl rwl_src 0 pwl(0 0 8.00n 0 8.50n {vddh})
rrwl rwl_src rwl 1k

* strobe through 1 kOhm with the other 15 latches and the wire across the array
vstb stb_src 0 pwl(0 0 2.5n 0 2.8n {vdd} 5.5n {vdd} 5.8n 0 {8.1n+delay} 0 {8.40n+delay} {vdd})
rstb stb_src strobe 1k
cstrobe strobe 0 {15*load_strobe_latch + load_array_wire}
xlatch rbl strobe q vdd 0 sense_latch
xshift q dout 0 vdd vddh 0 level_shifter
cdout dout 0 10f
.ends setup_case

xcase0 vdd vddh setup_case delay=-0.2n
xcase1 vdd vddh setup_case delay=-0.1n
xcase2 vdd vddh setup_case delay=0.0n
xcase3 vdd vddh setup_case delay=0.1n
xcase4 vdd vddh setup_case delay=0.2n
xcase5 vdd vddh setup_case delay=0.3n
xcase6 vdd vddh setup_case delay=0.4n
xcase7 vdd vddh setup_case delay=0.5n
xcase8 vdd vddh setup_case delay=0.6n
xcase9 vdd vddh setup_case delay=0.7n
xcase10 vdd vddh setup_case delay=0.8n
xcase11 vdd vddh setup_case delay=0.9n
xcase12 vdd vddh setup_case delay=1.0n
xcase13 vdd vddh setup_case delay=1.1n
xcase14 vdd vddh setup_case delay=1.2n
xcase15 vdd vddh setup_case delay=1.3n
xcase16 vdd vddh setup_case delay=1.4n
xcase17 vdd vddh setup_case delay=1.5n
xcase18 vdd vddh setup_case delay=1.6n
xcase19 vdd vddh setup_case delay=1.7n
xcase20 vdd vddh setup_case delay=1.8n
xcase21 vdd vddh setup_case delay=1.9n
xcase22 vdd vddh setup_case delay=2.0n
xcase23 vdd vddh setup_case delay=2.2n
xcase24 vdd vddh setup_case delay=2.4n
xcase25 vdd vddh setup_case delay=2.6n
xcase26 vdd vddh setup_case delay=2.8n
xcase27 vdd vddh setup_case delay=3.0n
xcase28 vdd vddh setup_case delay=3.2n
xcase29 vdd vddh setup_case delay=3.4n
xcase30 vdd vddh setup_case delay=3.6n
xcase31 vdd vddh setup_case delay=3.8n
xcase32 vdd vddh setup_case delay=4.0n
xcase33 vdd vddh setup_case delay=4.2n
xcase34 vdd vddh setup_case delay=4.4n
xcase35 vdd vddh setup_case delay=4.6n
xcase36 vdd vddh setup_case delay=4.8n
xcase37 vdd vddh setup_case delay=5.0n
xcase38 vdd vddh setup_case delay=5.2n
xcase39 vdd vddh setup_case delay=5.4n
xcase40 vdd vddh setup_case delay=5.6n
xcase41 vdd vddh setup_case delay=5.8n
xcase42 vdd vddh setup_case delay=6.0n
xcase43 vdd vddh setup_case delay=6.2n
xcase44 vdd vddh setup_case delay=6.4n
xcase45 vdd vddh setup_case delay=6.6n
xcase46 vdd vddh setup_case delay=6.8n
xcase47 vdd vddh setup_case delay=7.0n

.tran 20p 23.4n

* read-0 sense edge, and the first case's strobe, at vdd/2
.meas tran t_sense when v(xcase0.xlatch.sense)={vdd/2} rise=1 td=7.75n
.meas tran t_strobe0 when v(xcase0.strobe)={vdd/2} rise=2

* q of each case 8 ns after its strobe, latched, and 2 ns after it, within the delay budget
.meas tran q0 find v(xcase0.q) at=16.15n
.meas tran q1 find v(xcase1.q) at=16.25n
.meas tran q2 find v(xcase2.q) at=16.35n
.meas tran q3 find v(xcase3.q) at=16.45n
.meas tran q4 find v(xcase4.q) at=16.55n
.meas tran q5 find v(xcase5.q) at=16.65n
.meas tran q6 find v(xcase6.q) at=16.75n
.meas tran q7 find v(xcase7.q) at=16.85n
.meas tran q8 find v(xcase8.q) at=16.95n
.meas tran q9 find v(xcase9.q) at=17.05n
.meas tran q10 find v(xcase10.q) at=17.15n
.meas tran q11 find v(xcase11.q) at=17.25n
.meas tran q12 find v(xcase12.q) at=17.35n
.meas tran q13 find v(xcase13.q) at=17.45n
.meas tran q14 find v(xcase14.q) at=17.55n
.meas tran q15 find v(xcase15.q) at=17.65n
.meas tran q16 find v(xcase16.q) at=17.75n
.meas tran q17 find v(xcase17.q) at=17.85n
.meas tran q18 find v(xcase18.q) at=17.95n
.meas tran q19 find v(xcase19.q) at=18.05n
.meas tran q20 find v(xcase20.q) at=18.15n
.meas tran q21 find v(xcase21.q) at=18.25n
.meas tran q22 find v(xcase22.q) at=18.35n
.meas tran q23 find v(xcase23.q) at=18.55n
.meas tran q24 find v(xcase24.q) at=18.75n
.meas tran q25 find v(xcase25.q) at=18.95n
.meas tran q26 find v(xcase26.q) at=19.15n
.meas tran q27 find v(xcase27.q) at=19.35n
.meas tran q28 find v(xcase28.q) at=19.55n
.meas tran q29 find v(xcase29.q) at=19.75n
.meas tran q30 find v(xcase30.q) at=19.95n
.meas tran q31 find v(xcase31.q) at=20.15n
.meas tran q32 find v(xcase32.q) at=20.35n
.meas tran q33 find v(xcase33.q) at=20.55n
.meas tran q34 find v(xcase34.q) at=20.75n
.meas tran q35 find v(xcase35.q) at=20.95n
.meas tran q36 find v(xcase36.q) at=21.15n
.meas tran q37 find v(xcase37.q) at=21.35n
.meas tran q38 find v(xcase38.q) at=21.55n
.meas tran q39 find v(xcase39.q) at=21.75n
.meas tran q40 find v(xcase40.q) at=21.95n
.meas tran q41 find v(xcase41.q) at=22.15n
.meas tran q42 find v(xcase42.q) at=22.35n
.meas tran q43 find v(xcase43.q) at=22.55n
.meas tran q44 find v(xcase44.q) at=22.75n
.meas tran q45 find v(xcase45.q) at=22.95n
.meas tran q46 find v(xcase46.q) at=23.15n
.meas tran q47 find v(xcase47.q) at=23.35n
.meas tran qb0 find v(xcase0.q) at=10.15n
.meas tran qb1 find v(xcase1.q) at=10.25n
.meas tran qb2 find v(xcase2.q) at=10.35n
.meas tran qb3 find v(xcase3.q) at=10.45n
.meas tran qb4 find v(xcase4.q) at=10.55n
.meas tran qb5 find v(xcase5.q) at=10.65n
.meas tran qb6 find v(xcase6.q) at=10.75n
.meas tran qb7 find v(xcase7.q) at=10.85n
.meas tran qb8 find v(xcase8.q) at=10.95n
.meas tran qb9 find v(xcase9.q) at=11.05n
.meas tran qb10 find v(xcase10.q) at=11.15n
.meas tran qb11 find v(xcase11.q) at=11.25n
.meas tran qb12 find v(xcase12.q) at=11.35n
.meas tran qb13 find v(xcase13.q) at=11.45n
.meas tran qb14 find v(xcase14.q) at=11.55n
.meas tran qb15 find v(xcase15.q) at=11.65n
.meas tran qb16 find v(xcase16.q) at=11.75n
.meas tran qb17 find v(xcase17.q) at=11.85n
.meas tran qb18 find v(xcase18.q) at=11.95n
.meas tran qb19 find v(xcase19.q) at=12.05n
.meas tran qb20 find v(xcase20.q) at=12.15n
.meas tran qb21 find v(xcase21.q) at=12.25n
.meas tran qb22 find v(xcase22.q) at=12.35n
.meas tran qb23 find v(xcase23.q) at=12.55n
.meas tran qb24 find v(xcase24.q) at=12.75n
.meas tran qb25 find v(xcase25.q) at=12.95n
.meas tran qb26 find v(xcase26.q) at=13.15n
.meas tran qb27 find v(xcase27.q) at=13.35n
.meas tran qb28 find v(xcase28.q) at=13.55n
.meas tran qb29 find v(xcase29.q) at=13.75n
.meas tran qb30 find v(xcase30.q) at=13.95n
.meas tran qb31 find v(xcase31.q) at=14.15n
.meas tran qb32 find v(xcase32.q) at=14.35n
.meas tran qb33 find v(xcase33.q) at=14.55n
.meas tran qb34 find v(xcase34.q) at=14.75n
.meas tran qb35 find v(xcase35.q) at=14.95n
.meas tran qb36 find v(xcase36.q) at=15.15n
.meas tran qb37 find v(xcase37.q) at=15.35n
.meas tran qb38 find v(xcase38.q) at=15.55n
.meas tran qb39 find v(xcase39.q) at=15.75n
.meas tran qb40 find v(xcase40.q) at=15.95n
.meas tran qb41 find v(xcase41.q) at=16.15n
.meas tran qb42 find v(xcase42.q) at=16.35n
.meas tran qb43 find v(xcase43.q) at=16.55n
.meas tran qb44 find v(xcase44.q) at=16.75n
.meas tran qb45 find v(xcase45.q) at=16.95n
.meas tran qb46 find v(xcase46.q) at=17.15n
.meas tran qb47 find v(xcase47.q) at=17.35n

* the latest delay that left the 1, then the first delay after it that read the 0
* A case that never reads right leaves first_right at 99 ns, a failing figure.
.meas tran last_wrong param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max((q0 > vdd/2 ? -0.2 : -9), (q1 > vdd/2 ? -0.1 : -9)), (q2 > vdd/2 ? 0.0 : -9)), (q3 > vdd/2 ? 0.1 : -9)), (q4 > vdd/2 ? 0.2 : -9)), (q5 > vdd/2 ? 0.3 : -9)), (q6 > vdd/2 ? 0.4 : -9)), (q7 > vdd/2 ? 0.5 : -9)), (q8 > vdd/2 ? 0.6 : -9)), (q9 > vdd/2 ? 0.7 : -9)), (q10 > vdd/2 ? 0.8 : -9)), (q11 > vdd/2 ? 0.9 : -9)), (q12 > vdd/2 ? 1.0 : -9)), (q13 > vdd/2 ? 1.1 : -9)), (q14 > vdd/2 ? 1.2 : -9)), (q15 > vdd/2 ? 1.3 : -9)), (q16 > vdd/2 ? 1.4 : -9)), (q17 > vdd/2 ? 1.5 : -9)), (q18 > vdd/2 ? 1.6 : -9)), (q19 > vdd/2 ? 1.7 : -9)), (q20 > vdd/2 ? 1.8 : -9)), (q21 > vdd/2 ? 1.9 : -9)), (q22 > vdd/2 ? 2.0 : -9)), (q23 > vdd/2 ? 2.2 : -9)), (q24 > vdd/2 ? 2.4 : -9)), (q25 > vdd/2 ? 2.6 : -9)), (q26 > vdd/2 ? 2.8 : -9)), (q27 > vdd/2 ? 3.0 : -9)), (q28 > vdd/2 ? 3.2 : -9)), (q29 > vdd/2 ? 3.4 : -9)), (q30 > vdd/2 ? 3.6 : -9)), (q31 > vdd/2 ? 3.8 : -9)), (q32 > vdd/2 ? 4.0 : -9)), (q33 > vdd/2 ? 4.2 : -9)), (q34 > vdd/2 ? 4.4 : -9)), (q35 > vdd/2 ? 4.6 : -9)), (q36 > vdd/2 ? 4.8 : -9)), (q37 > vdd/2 ? 5.0 : -9)), (q38 > vdd/2 ? 5.2 : -9)), (q39 > vdd/2 ? 5.4 : -9)), (q40 > vdd/2 ? 5.6 : -9)), (q41 > vdd/2 ? 5.8 : -9)), (q42 > vdd/2 ? 6.0 : -9)), (q43 > vdd/2 ? 6.2 : -9)), (q44 > vdd/2 ? 6.4 : -9)), (q45 > vdd/2 ? 6.6 : -9)), (q46 > vdd/2 ? 6.8 : -9)), (q47 > vdd/2 ? 7.0 : -9))'
.meas tran first_right param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min((q0 < vdd/2 && -0.2 > last_wrong ? -0.2 : 99), (q1 < vdd/2 && -0.1 > last_wrong ? -0.1 : 99)), (q2 < vdd/2 && 0.0 > last_wrong ? 0.0 : 99)), (q3 < vdd/2 && 0.1 > last_wrong ? 0.1 : 99)), (q4 < vdd/2 && 0.2 > last_wrong ? 0.2 : 99)), (q5 < vdd/2 && 0.3 > last_wrong ? 0.3 : 99)), (q6 < vdd/2 && 0.4 > last_wrong ? 0.4 : 99)), (q7 < vdd/2 && 0.5 > last_wrong ? 0.5 : 99)), (q8 < vdd/2 && 0.6 > last_wrong ? 0.6 : 99)), (q9 < vdd/2 && 0.7 > last_wrong ? 0.7 : 99)), (q10 < vdd/2 && 0.8 > last_wrong ? 0.8 : 99)), (q11 < vdd/2 && 0.9 > last_wrong ? 0.9 : 99)), (q12 < vdd/2 && 1.0 > last_wrong ? 1.0 : 99)), (q13 < vdd/2 && 1.1 > last_wrong ? 1.1 : 99)), (q14 < vdd/2 && 1.2 > last_wrong ? 1.2 : 99)), (q15 < vdd/2 && 1.3 > last_wrong ? 1.3 : 99)), (q16 < vdd/2 && 1.4 > last_wrong ? 1.4 : 99)), (q17 < vdd/2 && 1.5 > last_wrong ? 1.5 : 99)), (q18 < vdd/2 && 1.6 > last_wrong ? 1.6 : 99)), (q19 < vdd/2 && 1.7 > last_wrong ? 1.7 : 99)), (q20 < vdd/2 && 1.8 > last_wrong ? 1.8 : 99)), (q21 < vdd/2 && 1.9 > last_wrong ? 1.9 : 99)), (q22 < vdd/2 && 2.0 > last_wrong ? 2.0 : 99)), (q23 < vdd/2 && 2.2 > last_wrong ? 2.2 : 99)), (q24 < vdd/2 && 2.4 > last_wrong ? 2.4 : 99)), (q25 < vdd/2 && 2.6 > last_wrong ? 2.6 : 99)), (q26 < vdd/2 && 2.8 > last_wrong ? 2.8 : 99)), (q27 < vdd/2 && 3.0 > last_wrong ? 3.0 : 99)), (q28 < vdd/2 && 3.2 > last_wrong ? 3.2 : 99)), (q29 < vdd/2 && 3.4 > last_wrong ? 3.4 : 99)), (q30 < vdd/2 && 3.6 > last_wrong ? 3.6 : 99)), (q31 < vdd/2 && 3.8 > last_wrong ? 3.8 : 99)), (q32 < vdd/2 && 4.0 > last_wrong ? 4.0 : 99)), (q33 < vdd/2 && 4.2 > last_wrong ? 4.2 : 99)), (q34 < vdd/2 && 4.4 > last_wrong ? 4.4 : 99)), (q35 < vdd/2 && 4.6 > last_wrong ? 4.6 : 99)), (q36 < vdd/2 && 4.8 > last_wrong ? 4.8 : 99)), (q37 < vdd/2 && 5.0 > last_wrong ? 5.0 : 99)), (q38 < vdd/2 && 5.2 > last_wrong ? 5.2 : 99)), (q39 < vdd/2 && 5.4 > last_wrong ? 5.4 : 99)), (q40 < vdd/2 && 5.6 > last_wrong ? 5.6 : 99)), (q41 < vdd/2 && 5.8 > last_wrong ? 5.8 : 99)), (q42 < vdd/2 && 6.0 > last_wrong ? 6.0 : 99)), (q43 < vdd/2 && 6.2 > last_wrong ? 6.2 : 99)), (q44 < vdd/2 && 6.4 > last_wrong ? 6.4 : 99)), (q45 < vdd/2 && 6.6 > last_wrong ? 6.6 : 99)), (q46 < vdd/2 && 6.8 > last_wrong ? 6.8 : 99)), (q47 < vdd/2 && 7.0 > last_wrong ? 7.0 : 99))'
.meas tran t_setup_ns param='t_strobe0*1e9 + first_right - (-0.2) - t_sense*1e9'
.meas tran last_wrong_budget param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max((qb0 > vdd/2 ? -0.2 : -9), (qb1 > vdd/2 ? -0.1 : -9)), (qb2 > vdd/2 ? 0.0 : -9)), (qb3 > vdd/2 ? 0.1 : -9)), (qb4 > vdd/2 ? 0.2 : -9)), (qb5 > vdd/2 ? 0.3 : -9)), (qb6 > vdd/2 ? 0.4 : -9)), (qb7 > vdd/2 ? 0.5 : -9)), (qb8 > vdd/2 ? 0.6 : -9)), (qb9 > vdd/2 ? 0.7 : -9)), (qb10 > vdd/2 ? 0.8 : -9)), (qb11 > vdd/2 ? 0.9 : -9)), (qb12 > vdd/2 ? 1.0 : -9)), (qb13 > vdd/2 ? 1.1 : -9)), (qb14 > vdd/2 ? 1.2 : -9)), (qb15 > vdd/2 ? 1.3 : -9)), (qb16 > vdd/2 ? 1.4 : -9)), (qb17 > vdd/2 ? 1.5 : -9)), (qb18 > vdd/2 ? 1.6 : -9)), (qb19 > vdd/2 ? 1.7 : -9)), (qb20 > vdd/2 ? 1.8 : -9)), (qb21 > vdd/2 ? 1.9 : -9)), (qb22 > vdd/2 ? 2.0 : -9)), (qb23 > vdd/2 ? 2.2 : -9)), (qb24 > vdd/2 ? 2.4 : -9)), (qb25 > vdd/2 ? 2.6 : -9)), (qb26 > vdd/2 ? 2.8 : -9)), (qb27 > vdd/2 ? 3.0 : -9)), (qb28 > vdd/2 ? 3.2 : -9)), (qb29 > vdd/2 ? 3.4 : -9)), (qb30 > vdd/2 ? 3.6 : -9)), (qb31 > vdd/2 ? 3.8 : -9)), (qb32 > vdd/2 ? 4.0 : -9)), (qb33 > vdd/2 ? 4.2 : -9)), (qb34 > vdd/2 ? 4.4 : -9)), (qb35 > vdd/2 ? 4.6 : -9)), (qb36 > vdd/2 ? 4.8 : -9)), (qb37 > vdd/2 ? 5.0 : -9)), (qb38 > vdd/2 ? 5.2 : -9)), (qb39 > vdd/2 ? 5.4 : -9)), (qb40 > vdd/2 ? 5.6 : -9)), (qb41 > vdd/2 ? 5.8 : -9)), (qb42 > vdd/2 ? 6.0 : -9)), (qb43 > vdd/2 ? 6.2 : -9)), (qb44 > vdd/2 ? 6.4 : -9)), (qb45 > vdd/2 ? 6.6 : -9)), (qb46 > vdd/2 ? 6.8 : -9)), (qb47 > vdd/2 ? 7.0 : -9))'
.meas tran first_right_budget param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min((qb0 < vdd/2 && -0.2 > last_wrong_budget ? -0.2 : 99), (qb1 < vdd/2 && -0.1 > last_wrong_budget ? -0.1 : 99)), (qb2 < vdd/2 && 0.0 > last_wrong_budget ? 0.0 : 99)), (qb3 < vdd/2 && 0.1 > last_wrong_budget ? 0.1 : 99)), (qb4 < vdd/2 && 0.2 > last_wrong_budget ? 0.2 : 99)), (qb5 < vdd/2 && 0.3 > last_wrong_budget ? 0.3 : 99)), (qb6 < vdd/2 && 0.4 > last_wrong_budget ? 0.4 : 99)), (qb7 < vdd/2 && 0.5 > last_wrong_budget ? 0.5 : 99)), (qb8 < vdd/2 && 0.6 > last_wrong_budget ? 0.6 : 99)), (qb9 < vdd/2 && 0.7 > last_wrong_budget ? 0.7 : 99)), (qb10 < vdd/2 && 0.8 > last_wrong_budget ? 0.8 : 99)), (qb11 < vdd/2 && 0.9 > last_wrong_budget ? 0.9 : 99)), (qb12 < vdd/2 && 1.0 > last_wrong_budget ? 1.0 : 99)), (qb13 < vdd/2 && 1.1 > last_wrong_budget ? 1.1 : 99)), (qb14 < vdd/2 && 1.2 > last_wrong_budget ? 1.2 : 99)), (qb15 < vdd/2 && 1.3 > last_wrong_budget ? 1.3 : 99)), (qb16 < vdd/2 && 1.4 > last_wrong_budget ? 1.4 : 99)), (qb17 < vdd/2 && 1.5 > last_wrong_budget ? 1.5 : 99)), (qb18 < vdd/2 && 1.6 > last_wrong_budget ? 1.6 : 99)), (qb19 < vdd/2 && 1.7 > last_wrong_budget ? 1.7 : 99)), (qb20 < vdd/2 && 1.8 > last_wrong_budget ? 1.8 : 99)), (qb21 < vdd/2 && 1.9 > last_wrong_budget ? 1.9 : 99)), (qb22 < vdd/2 && 2.0 > last_wrong_budget ? 2.0 : 99)), (qb23 < vdd/2 && 2.2 > last_wrong_budget ? 2.2 : 99)), (qb24 < vdd/2 && 2.4 > last_wrong_budget ? 2.4 : 99)), (qb25 < vdd/2 && 2.6 > last_wrong_budget ? 2.6 : 99)), (qb26 < vdd/2 && 2.8 > last_wrong_budget ? 2.8 : 99)), (qb27 < vdd/2 && 3.0 > last_wrong_budget ? 3.0 : 99)), (qb28 < vdd/2 && 3.2 > last_wrong_budget ? 3.2 : 99)), (qb29 < vdd/2 && 3.4 > last_wrong_budget ? 3.4 : 99)), (qb30 < vdd/2 && 3.6 > last_wrong_budget ? 3.6 : 99)), (qb31 < vdd/2 && 3.8 > last_wrong_budget ? 3.8 : 99)), (qb32 < vdd/2 && 4.0 > last_wrong_budget ? 4.0 : 99)), (qb33 < vdd/2 && 4.2 > last_wrong_budget ? 4.2 : 99)), (qb34 < vdd/2 && 4.4 > last_wrong_budget ? 4.4 : 99)), (qb35 < vdd/2 && 4.6 > last_wrong_budget ? 4.6 : 99)), (qb36 < vdd/2 && 4.8 > last_wrong_budget ? 4.8 : 99)), (qb37 < vdd/2 && 5.0 > last_wrong_budget ? 5.0 : 99)), (qb38 < vdd/2 && 5.2 > last_wrong_budget ? 5.2 : 99)), (qb39 < vdd/2 && 5.4 > last_wrong_budget ? 5.4 : 99)), (qb40 < vdd/2 && 5.6 > last_wrong_budget ? 5.6 : 99)), (qb41 < vdd/2 && 5.8 > last_wrong_budget ? 5.8 : 99)), (qb42 < vdd/2 && 6.0 > last_wrong_budget ? 6.0 : 99)), (qb43 < vdd/2 && 6.2 > last_wrong_budget ? 6.2 : 99)), (qb44 < vdd/2 && 6.4 > last_wrong_budget ? 6.4 : 99)), (qb45 < vdd/2 && 6.6 > last_wrong_budget ? 6.6 : 99)), (qb46 < vdd/2 && 6.8 > last_wrong_budget ? 6.8 : 99)), (qb47 < vdd/2 && 7.0 > last_wrong_budget ? 7.0 : 99))'
.meas tran t_setup_budget_ns param='t_strobe0*1e9 + first_right_budget - (-0.2) - t_sense*1e9'

.end
