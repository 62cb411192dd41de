* write_driver: bitline pull-down into a column, and a write of each value into row 0

.include ../../netlist/write_driver.spice
.include ../../netlist/column.spice
.include ../../netlist/qsram_cell.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* write 1 then write 0 into row 0, word line and data lines from the decoder's nor2 gates
vw1 w1_src 0 pwl(0 0 5n 0 5.2n {vddh} 25n {vddh} 25.2n 0)
vw0 w0_src 0 pwl(0 0 55n 0 55.2n {vddh} 75n {vddh} 75.2n 0)
vwwl wwl_src 0 pwl(0 0 5n 0 5.2n {vddh} 25n {vddh} 25.2n 0 55n 0 55.2n {vddh} 75n {vddh} 75.2n 0)
rw1 w1_src w1 1k
rw0 w0_src w0 1k
rwwl wwl_src wwl0 200

xdrv w0 w1 vddh bl blb vdd vddh 0 write_driver
xcol wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl blb rbl 0 vss_park vdd vdd 0 column
vpark vss_park 0 {vddh}
* the other 15 columns, each as its extracted netlist loads the line
cload_wwl wwl0 0 {15*load_wwl}

.meas tran t_bl_fall trig v(w1) val={0.5*vddh} rise=1 targ v(bl) val={0.1*vdd} fall=1
.meas tran t_blb_fall trig v(w0) val={0.5*vddh} rise=1 targ v(blb) val={0.1*vdd} fall=1
.meas tran t_bl_rise trig v(w1) val={0.5*vddh} fall=1 targ v(bl) val={0.9*vdd} rise=1
* the written values are read from node levels at fixed times
.meas tran qb_after_write1 find v(xcol.xcell0.qb) at=50n
.meas tran qb_after_write0 find v(xcol.xcell0.qb) at=99n

.meas tran t_bl_fall_ns param='max(t_bl_fall, t_blb_fall)*1e9'
.meas tran t_bl_rise_ns param='t_bl_rise*1e9'
.meas tran written param='(qb_after_write1 > 0.8*vdd && qb_after_write0 < 0.2*vdd) ? 1 : 0'

.tran 10p 100n
.end
