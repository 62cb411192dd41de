* strobe_delay: trimmed strobe delay against the read-0 time of a real column

.include ../../netlist/qsram_cell.spice
.include ../../netlist/column.spice
.include ../../netlist/strobe_delay.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
* the delay lines have their own vdd so that their standby current can be read
vdly vdd_delay 0 {vdd}

* column, cell 0 holds 0 and cells 1 to 15 hold 1
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl blb rbl pre park vdd 0 column
c_rbl rbl 0 8f
rbl_tie bl vdd 10k
rblb_tie blb vdd 10k
rpark park 0 10k
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0
.ic v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

* read cycles at 10 ns and 110 ns, precharge dropped 1 ns ahead of each
vpre pre_src 0 pwl(0 {vddh} 9n {vddh} 9.2n 0 60n 0 60.2n {vddh} 109n {vddh} 109.2n 0 160n 0 160.2n {vddh})
rpre pre_src pre 1k
vread read 0 pwl(0 0 10n 0 10.2n {vddh} 60n {vddh} 60.2n 0 110n 0 110.2n {vddh} 160n {vddh} 160.2n 0)
rrwl read rwl0 1k

* one delay line a trim code, each with its own start resistor, bias and load
rstart0 read start0 1k
rtrim0_0 0 trim0_0 10k
rtrim0_1 0 trim0_1 10k
rtrim0_2 0 trim0_2 10k
ibias0 0 ibias0 {ibias}
xdelay0 start0 trim0_0 trim0_1 trim0_2 ibias0 strobe0 vdd_delay vddh 0 strobe_delay
cload0 strobe0 0 30f

rstart1 read start1 1k
rtrim1_0 vddh trim1_0 10k
rtrim1_1 0 trim1_1 10k
rtrim1_2 0 trim1_2 10k
ibias1 0 ibias1 {ibias}
xdelay1 start1 trim1_0 trim1_1 trim1_2 ibias1 strobe1 vdd_delay vddh 0 strobe_delay
cload1 strobe1 0 30f

rstart2 read start2 1k
rtrim2_0 0 trim2_0 10k
rtrim2_1 vddh trim2_1 10k
rtrim2_2 0 trim2_2 10k
ibias2 0 ibias2 {ibias}
xdelay2 start2 trim2_0 trim2_1 trim2_2 ibias2 strobe2 vdd_delay vddh 0 strobe_delay
cload2 strobe2 0 30f

rstart3 read start3 1k
rtrim3_0 vddh trim3_0 10k
rtrim3_1 vddh trim3_1 10k
rtrim3_2 0 trim3_2 10k
ibias3 0 ibias3 {ibias}
xdelay3 start3 trim3_0 trim3_1 trim3_2 ibias3 strobe3 vdd_delay vddh 0 strobe_delay
cload3 strobe3 0 30f

rstart4 read start4 1k
rtrim4_0 0 trim4_0 10k
rtrim4_1 0 trim4_1 10k
rtrim4_2 vddh trim4_2 10k
ibias4 0 ibias4 {ibias}
xdelay4 start4 trim4_0 trim4_1 trim4_2 ibias4 strobe4 vdd_delay vddh 0 strobe_delay
cload4 strobe4 0 30f

rstart5 read start5 1k
rtrim5_0 vddh trim5_0 10k
rtrim5_1 0 trim5_1 10k
rtrim5_2 vddh trim5_2 10k
ibias5 0 ibias5 {ibias}
xdelay5 start5 trim5_0 trim5_1 trim5_2 ibias5 strobe5 vdd_delay vddh 0 strobe_delay
cload5 strobe5 0 30f

rstart6 read start6 1k
rtrim6_0 0 trim6_0 10k
rtrim6_1 vddh trim6_1 10k
rtrim6_2 vddh trim6_2 10k
ibias6 0 ibias6 {ibias}
xdelay6 start6 trim6_0 trim6_1 trim6_2 ibias6 strobe6 vdd_delay vddh 0 strobe_delay
cload6 strobe6 0 30f

rstart7 read start7 1k
rtrim7_0 vddh trim7_0 10k
rtrim7_1 vddh trim7_1 10k
rtrim7_2 vddh trim7_2 10k
ibias7 0 ibias7 {ibias}
xdelay7 start7 trim7_0 trim7_1 trim7_2 ibias7 strobe7 vdd_delay vddh 0 strobe_delay
cload7 strobe7 0 30f

.param ibias=1u

.tran 10p 175n

* read-0 time and first read delays
.meas tran t_read0 trig v(rwl0) val=0.9 rise=1 targ v(rbl) val={0.65*vdd} fall=1
.meas tran t_first0 trig v(start0) val=0.9 rise=1 targ v(strobe0) val={0.5*vdd} rise=1
.meas tran t_first1 trig v(start1) val=0.9 rise=1 targ v(strobe1) val={0.5*vdd} rise=1
.meas tran t_first2 trig v(start2) val=0.9 rise=1 targ v(strobe2) val={0.5*vdd} rise=1
.meas tran t_first3 trig v(start3) val=0.9 rise=1 targ v(strobe3) val={0.5*vdd} rise=1
.meas tran t_first4 trig v(start4) val=0.9 rise=1 targ v(strobe4) val={0.5*vdd} rise=1
.meas tran t_first5 trig v(start5) val=0.9 rise=1 targ v(strobe5) val={0.5*vdd} rise=1
.meas tran t_first6 trig v(start6) val=0.9 rise=1 targ v(strobe6) val={0.5*vdd} rise=1
.meas tran t_first7 trig v(start7) val=0.9 rise=1 targ v(strobe7) val={0.5*vdd} rise=1

* later read
.meas tran t_later0 trig v(start0) val=0.9 rise=2 targ v(strobe0) val={0.5*vdd} rise=2
.meas tran t_later1 trig v(start1) val=0.9 rise=2 targ v(strobe1) val={0.5*vdd} rise=2
.meas tran t_later2 trig v(start2) val=0.9 rise=2 targ v(strobe2) val={0.5*vdd} rise=2
.meas tran t_later3 trig v(start3) val=0.9 rise=2 targ v(strobe3) val={0.5*vdd} rise=2
.meas tran t_later4 trig v(start4) val=0.9 rise=2 targ v(strobe4) val={0.5*vdd} rise=2
.meas tran t_later5 trig v(start5) val=0.9 rise=2 targ v(strobe5) val={0.5*vdd} rise=2
.meas tran t_later6 trig v(start6) val=0.9 rise=2 targ v(strobe6) val={0.5*vdd} rise=2
.meas tran t_later7 trig v(start7) val=0.9 rise=2 targ v(strobe7) val={0.5*vdd} rise=2

* strobe release
.meas tran t_fall0 trig v(start0) val=0.9 fall=1 targ v(strobe0) val={0.5*vdd} fall=1
.meas tran t_fall1 trig v(start1) val=0.9 fall=1 targ v(strobe1) val={0.5*vdd} fall=1
.meas tran t_fall2 trig v(start2) val=0.9 fall=1 targ v(strobe2) val={0.5*vdd} fall=1
.meas tran t_fall3 trig v(start3) val=0.9 fall=1 targ v(strobe3) val={0.5*vdd} fall=1
.meas tran t_fall4 trig v(start4) val=0.9 fall=1 targ v(strobe4) val={0.5*vdd} fall=1
.meas tran t_fall5 trig v(start5) val=0.9 fall=1 targ v(strobe5) val={0.5*vdd} fall=1
.meas tran t_fall6 trig v(start6) val=0.9 fall=1 targ v(strobe6) val={0.5*vdd} fall=1
.meas tran t_fall7 trig v(start7) val=0.9 fall=1 targ v(strobe7) val={0.5*vdd} fall=1

* standby current of one delay line
.meas tran i_standby find i(vdly) at=8n

* figures
.meas tran t_read0_ns param='t_read0*1e9'
.meas tran t_strobe0_ns param='t_first0*1e9'
.meas tran t_strobe1_ns param='t_first1*1e9'
.meas tran t_strobe2_ns param='t_first2*1e9'
.meas tran t_strobe3_ns param='t_first3*1e9'
.meas tran t_strobe4_ns param='t_first4*1e9'
.meas tran t_strobe5_ns param='t_first5*1e9'
.meas tran t_strobe6_ns param='t_first6*1e9'
.meas tran t_strobe7_ns param='t_first7*1e9'
.meas tran ratio0 param='t_first0/t_read0'
.meas tran ratio3 param='t_first3/t_read0'
.meas tran ratio7 param='t_first7/t_read0'
.meas tran first_vs_later_pct param='100*max(max(max(max(max(max(max(abs(t_first0/t_later0-1),abs(t_first1/t_later1-1)),abs(t_first2/t_later2-1)),abs(t_first3/t_later3-1)),abs(t_first4/t_later4-1)),abs(t_first5/t_later5-1)),abs(t_first6/t_later6-1)),abs(t_first7/t_later7-1))'
.meas tran strobe_fall_ns param='1e9*max(max(max(max(max(max(max(t_fall0,t_fall1),t_fall2),t_fall3),t_fall4),t_fall5),t_fall6),t_fall7)'
.meas tran i_standby_na param='-1e9*i_standby/8'

.end
