* column: read-bitline capacitance and precharge restore of the column alone

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* park holds rbl at vss, then the read cycle starts: park falls and pre rises, 0.2 ns edges through 1k
vpre pre_source 0 pwl(0 0 10n 0 10.2n {vddh})
vpark park_source 0 pwl(0 {vddh} 9.8n {vddh} 10n 0)
rpre pre_source pre 1k
rpark park_source park 1k

* word lines held low by their drivers' pull-downs
rwwl0 wwl0 0 2k
rwwl1 wwl1 0 2k
rwwl2 wwl2 0 2k
rwwl3 wwl3 0 2k
rwwl4 wwl4 0 2k
rwwl5 wwl5 0 2k
rwwl6 wwl6 0 2k
rwwl7 wwl7 0 2k
rwwl8 wwl8 0 2k
rwwl9 wwl9 0 2k
rwwl10 wwl10 0 2k
rwwl11 wwl11 0 2k
rwwl12 wwl12 0 2k
rwwl13 wwl13 0 2k
rwwl14 wwl14 0 2k
rwwl15 wwl15 0 2k
rrwl0 rwl0 0 2k
rrwl1 rwl1 0 2k
rrwl2 rwl2 0 2k
rrwl3 rwl3 0 2k
rrwl4 rwl4 0 2k
rrwl5 rwl5 0 2k
rrwl6 rwl6 0 2k
rrwl7 rwl7 0 2k
rrwl8 rwl8 0 2k
rrwl9 rwl9 0 2k
rrwl10 rwl10 0 2k
rrwl11 rwl11 0 2k
rrwl12 rwl12 0 2k
rrwl13 rwl13 0 2k
rrwl14 rwl14 0 2k
rrwl15 rwl15 0 2k

* The write bitlines are held at vdd, as the write driver's pull-ups hold them in a read; the rows
* here judge the read bitline alone.
* One sense latch's input on the read bitline, its strobe low: the latch is not drawn, so its load
* is found by charge over swing on its schematic (benches/loads.py, sense_input_load).
crbl_sense rbl 0 {load_sense_input}

* the column under test
xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vdd rbl pre park vdd vdd 0 column

* a second column for the capacitance, its rbl stepped from 0 to vdd through 100 ohms, pre and park off
vstep step_source 0 pwl(0 0 2n 0 2.2n {vdd})
rstep step_source frbl 100
rfpre fpre 0 1k
rfpark fpark 0 1k
rfwwl0 fwwl0 0 2k
rfwwl1 fwwl1 0 2k
rfwwl2 fwwl2 0 2k
rfwwl3 fwwl3 0 2k
rfwwl4 fwwl4 0 2k
rfwwl5 fwwl5 0 2k
rfwwl6 fwwl6 0 2k
rfwwl7 fwwl7 0 2k
rfwwl8 fwwl8 0 2k
rfwwl9 fwwl9 0 2k
rfwwl10 fwwl10 0 2k
rfwwl11 fwwl11 0 2k
rfwwl12 fwwl12 0 2k
rfwwl13 fwwl13 0 2k
rfwwl14 fwwl14 0 2k
rfwwl15 fwwl15 0 2k
rfrwl0 frwl0 0 2k
rfrwl1 frwl1 0 2k
rfrwl2 frwl2 0 2k
rfrwl3 frwl3 0 2k
rfrwl4 frwl4 0 2k
rfrwl5 frwl5 0 2k
rfrwl6 frwl6 0 2k
rfrwl7 frwl7 0 2k
rfrwl8 frwl8 0 2k
rfrwl9 frwl9 0 2k
rfrwl10 frwl10 0 2k
rfrwl11 frwl11 0 2k
rfrwl12 frwl12 0 2k
rfrwl13 frwl13 0 2k
rfrwl14 frwl14 0 2k
rfrwl15 frwl15 0 2k
xfix fwwl0 fwwl1 fwwl2 fwwl3 fwwl4 fwwl5 fwwl6 fwwl7 fwwl8 fwwl9 fwwl10 fwwl11 fwwl12 fwwl13 fwwl14 fwwl15
+ frwl0 frwl1 frwl2 frwl3 frwl4 frwl5 frwl6 frwl7 frwl8 frwl9 frwl10 frwl11 frwl12 frwl13 frwl14 frwl15
+ vdd vdd frbl fpre fpark vdd vdd 0 column

* measures
.meas tran q_rbl integ i(vstep) from=1n to=9n
.meas tran c_rbl_ff param='-q_rbl/vdd*1e15'
.meas tran t_restore trig v(pre) val={0.5*vddh} rise=1 targ v(rbl) val={0.95*vdd} rise=1
.meas tran t_restore_ns param='t_restore*1e9'

.tran 10p 40n
.end
