* level_shifter_mismatch: falling and rising dout from a sense latch, and the shifter's trip points

.include ../../netlist/sense_latch.spice
.include ../../netlist/level_shifter.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* a read 1, a read 0 and a read 1, 100 ns apart, with the macro's strobe and bitline loads
vbl bl_src 0 pwl(0 {vdd} 152n {vdd} 152.2n 0 200n 0 200.2n {vdd})
rbl bl_src rbl 2k
crbl rbl 0 {load_rbl}
vstb stb_src 0 pwl(0 0 60n 0 60.3n {vdd} 100n {vdd} 100.3n 0 160n 0 160.3n {vdd} 200n {vdd} 200.3n 0
+ 260n 0 260.3n {vdd} 300n {vdd})
rstb stb_src strobe 1k
cstrobe strobe 0 {15*load_strobe_latch + load_array_wire}
xlatch rbl strobe q vdd 0 sense_latch
xshift q dout 0 vdd vddh 0 level_shifter
cdout dout 0 10f

* trip points, a slow ramp up and down from a 2 kOhm source
vramp ramp_src 0 pwl(0 0 140n {vdd} 160n {vdd} 300n 0)
rramp ramp_src in_trip 2k
xtrip in_trip out_trip 0 vdd vddh 0 level_shifter
cdout_trip out_trip 0 10f

.ic v(xlatch.q)=0 v(xlatch.q_b)={vdd}
.tran 20p 300n

* q to dout and strobe to dout, each edge
* A dout that never switches leaves its measure unreported, which fails the run.
.meas tran q_fall trig v(q) val={vdd/2} fall=1 td=150n targ v(dout) val={vddh/2} fall=1 td=150n
.meas tran q_rise trig v(q) val={vdd/2} rise=1 td=250n targ v(dout) val={vddh/2} rise=1 td=250n
.meas tran s_fall trig v(strobe) val={vdd/2} rise=1 td=150n targ v(dout) val={vddh/2} fall=1 td=150n
.meas tran s_rise trig v(strobe) val={vdd/2} rise=1 td=250n targ v(dout) val={vddh/2} rise=1 td=250n
.meas tran t_dout_fall_ns param='1e9*q_fall'
.meas tran t_dout_rise_ns param='1e9*q_rise'
.meas tran t_strobe_dout_fall_ns param='1e9*s_fall'
.meas tran t_strobe_dout_rise_ns param='1e9*s_rise'

* trip points
.meas tran v_trip_rise find v(in_trip) when v(out_trip)={vddh/2} rise=1
.meas tran v_trip_fall find v(in_trip) when v(out_trip)={vddh/2} fall=1
.meas tran trip_rise_fraction param='v_trip_rise/vdd'
.meas tran trip_fall_fraction param='v_trip_fall/vdd'

.end
