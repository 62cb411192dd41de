* sense_latch: strobe to q and q to dout, q held through precharge and park, switching point

.include ../../netlist/sense_latch.spice
.include ../../netlist/level_shifter.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* read bitline, 100 ns cycles as in the macro
* Each cycle's precharge or park starts at the rising clock edge that releases the last strobe.
* 0 read 1, 100 read 0, 200 read 1, 300 read 0 strobed 2 ns after the bitline falls, 400 park,
* 500 read 1, 600 park, 700 read 0, 800 park
vbl bl_src 0 pwl(0 {vdd} 152n {vdd} 152.2n 0 200n 0 200.2n {vdd} 358n {vdd} 358.2n 0
+ 500n 0 500.2n {vdd} 600n {vdd} 600.2n 0 700n 0 700.2n {vdd} 752n {vdd} 752.2n 0)
rbl bl_src rbl 2k
crbl rbl 0 {load_rbl}

* strobe 10 ns into each read's low phase, released at the next rising clock edge
vstb stb_src 0 pwl(0 0 60n 0 60.3n {vdd} 100n {vdd} 100.3n 0 160n 0 160.3n {vdd} 200n {vdd} 200.3n 0
+ 260n 0 260.3n {vdd} 300n {vdd} 300.3n 0 360n 0 360.3n {vdd} 400n {vdd} 400.3n 0
+ 560n 0 560.3n {vdd} 600n {vdd} 600.3n 0 760n 0 760.3n {vdd} 800n {vdd} 800.3n 0)
rstb stb_src strobe 1k
* the other 15 latches and the strobe wire across the array
cstrobe strobe 0 {15*load_strobe_latch + load_array_wire}

* q drives a level shifter into the dout pin load
xlatch rbl strobe q vdd 0 sense_latch
xshift q dout 0 vdd vddh 0 level_shifter
cdout dout 0 10f

* slow bitline ramp for the switching point
vramp ramp_src 0 pwl(0 {vdd} 900n 0)
rramp ramp_src rbl_trip 2k
crbl_trip rbl_trip 0 {load_rbl}
xtrip rbl_trip 0 q_trip vdd 0 sense_latch
xshift_trip q_trip dout_trip 0 vdd vddh 0 level_shifter
cdout_trip dout_trip 0 10f

* q starts low, so that the first read latches a rising edge
.ic v(xlatch.q)=0 v(xlatch.q_b)={vdd}
.tran 20p 900n

* strobe to q, each edge
.meas tran t_rise1 trig v(strobe) val={vdd/2} rise=1 td=50n targ v(q) val={vdd/2} rise=1 td=50n
.meas tran t_fall1 trig v(strobe) val={vdd/2} rise=1 td=150n targ v(q) val={vdd/2} fall=1 td=150n
.meas tran t_rise2 trig v(strobe) val={vdd/2} rise=1 td=250n targ v(q) val={vdd/2} rise=1 td=250n
.meas tran t_fall_short trig v(strobe) val={vdd/2} rise=1 td=350n targ v(q) val={vdd/2} fall=1 td=350n
.meas tran t_rise3 trig v(strobe) val={vdd/2} rise=1 td=550n targ v(q) val={vdd/2} rise=1 td=550n
.meas tran t_fall2 trig v(strobe) val={vdd/2} rise=1 td=750n targ v(q) val={vdd/2} fall=1 td=750n
.meas tran t_rise_ns param='1e9*max(max(t_rise1, t_rise2), t_rise3)'
.meas tran t_fall_ns param='1e9*max(t_fall1, t_fall2)'
.meas tran t_strobe_q_ns param='max(t_rise_ns, t_fall_ns)'
.meas tran t_strobe_q_short_ns param='1e9*t_fall_short'

* q to dout, the shifter driven by the latch
.meas tran d_rise1 trig v(q) val={vdd/2} rise=1 td=50n targ v(dout) val={vddh/2} rise=1 td=50n
.meas tran d_fall1 trig v(q) val={vdd/2} fall=1 td=150n targ v(dout) val={vddh/2} fall=1 td=150n
.meas tran d_rise2 trig v(q) val={vdd/2} rise=1 td=250n targ v(dout) val={vddh/2} rise=1 td=250n
.meas tran d_fall2 trig v(q) val={vdd/2} fall=1 td=750n targ v(dout) val={vddh/2} fall=1 td=750n
.meas tran t_dout_rise_ns param='1e9*max(d_rise1, d_rise2)'
.meas tran t_dout_fall_ns param='1e9*max(d_fall1, d_fall2)'

* q where it must hold: before each strobe, after each release and through park
.meas tran q1a find v(q) at=99n
.meas tran q1b find v(q) at=155n
.meas tran q0a find v(q) at=205n
.meas tran q0b find v(q) at=255n
.meas tran q1c find v(q) at=305n
.meas tran q1d find v(q) at=355n
.meas tran q0c find v(q) at=405n
.meas tran q0d find v(q) at=555n
.meas tran q1e find v(q) at=605n
.meas tran q1f find v(q) at=755n
.meas tran q0e find v(q) at=805n
.meas tran q0f find v(q) at=895n
.meas tran q_high_min_v param='min(min(min(q1a, q1b), min(q1c, q1d)), min(q1e, q1f))'
.meas tran q_low_max_v param='max(max(max(q0a, q0b), max(q0c, q0d)), max(q0e, q0f))'

* dout where it must hold
.meas tran dout_high_min_v find v(dout) at=355n
.meas tran dout_low_max_v find v(dout) at=555n

* master reset by the precharge, after a read 0 and after park, before the next strobe
.meas tran t_reset1 trig v(rbl) val={vdd/2} rise=1 td=195n targ v(xlatch.master) val={vdd/2} fall=1 td=195n
.meas tran t_reset2 trig v(rbl) val={vdd/2} rise=1 td=495n targ v(xlatch.master) val={vdd/2} fall=1 td=495n
.meas tran t_reset_ns param='1e9*max(t_reset1, t_reset2)'

* switching point
.meas tran v_trip find v(rbl_trip) when v(xtrip.sense)={vdd/2} rise=1
.meas tran trip_fraction param='v_trip/vdd'

.end
