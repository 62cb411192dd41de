* wordline_driver: word-line rise and fall into a column's 16 cells and wire

.include ../../netlist/wordline_driver.spice
.include ../../netlist/column.spice
.include ../../netlist/qsram_cell.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* selects from the decoder's nor2 gates
vwsel wsel_src 0 pwl(0 0 2n 0 2.2n {vddh} 12n {vddh} 12.2n 0)
vrsel rsel_src 0 pwl(0 0 22n 0 22.2n {vddh} 32n {vddh} 32.2n 0)
rwsel wsel_src wsel 1k
rrsel rsel_src rsel 1k

xdrv wsel rsel vddh wwl0 rwl0 vddh 0 wordline_driver

* row 0 of a column, the other rows off
xcol wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd rbl pre 0 vdd vdd 0 column
vpre pre 0 {vddh}
* the other 15 columns, each as its extracted netlist loads the lines
cload_wwl wwl0 0 {15*load_wwl}
cload_rwl rwl0 0 {15*load_rwl}

.meas tran t_wwl_rise trig v(wwl0) val={0.1*vddh} rise=1 targ v(wwl0) val={0.9*vddh} rise=1
.meas tran t_wwl_fall trig v(wwl0) val={0.9*vddh} fall=1 targ v(wwl0) val={0.1*vddh} fall=1
.meas tran t_rwl_rise trig v(rwl0) val={0.1*vddh} rise=1 targ v(rwl0) val={0.9*vddh} rise=1
.meas tran t_rwl_fall trig v(rwl0) val={0.9*vddh} fall=1 targ v(rwl0) val={0.1*vddh} fall=1
.meas tran t_rwl_delay trig v(rsel) val={0.5*vddh} rise=1 targ v(rwl0) val={0.5*vddh} rise=1

.meas tran t_wwl_rise_ns param='t_wwl_rise*1e9'
.meas tran t_wwl_fall_ns param='t_wwl_fall*1e9'
.meas tran t_rwl_rise_ns param='t_rwl_rise*1e9'
.meas tran t_rwl_fall_ns param='t_rwl_fall*1e9'
.meas tran t_rwl_delay_ns param='t_rwl_delay*1e9'

.tran 10p 40n
.end
