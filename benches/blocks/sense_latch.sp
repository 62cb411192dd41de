* sense_latch: strobe to q, q held through precharge and park, switching point, parked leakage

.include ../../netlist/sense_latch.spice
.include ../../netlist/level_shifter.spice

vdd vdd 0 {vdd}
vdd_trip vdd_trip 0 {vdd}

* read bitline, 100 ns cycles
* 50 read 1, 150 read 0, 200 park, 350 read 1, 400 park, 550 read 0, 600 park, 750 read 1
vbl bl_src 0 pwl(0 {vdd} 152n {vdd} 152.2n 0 200n 0 300n 0 301n {vdd} 400n {vdd} 401n 0
+ 500n 0 501n {vdd} 558n {vdd} 558.2n 0 700n 0 701n {vdd} 800n {vdd} 801n 0)
rbl bl_src rbl 2k
cbl rbl 0 20f

* strobe 10 ns into each read, released at the next rising clock edge
* The first read 0 gives the sense stage 8 ns before the strobe, the second only 2 ns.
vstb stb_src 0 pwl(0 0 60n 0 60.3n {vdd} 100n {vdd} 100.3n 0 160n 0 160.3n {vdd} 200n {vdd} 200.3n 0
+ 360n 0 360.3n {vdd} 400n {vdd} 400.3n 0 560n 0 560.3n {vdd} 600n {vdd} 600.3n 0
+ 760n 0 760.3n {vdd} 800n {vdd} 800.3n 0)
rstb stb_src strobe 1k

* q drives a level shifter, its own supplies so that i(vdd) stays the latch's, and wire
* The shifter's input pfet is most of the load on q, so the shifter itself is placed here.
xlatch rbl strobe q vdd 0 sense_latch
vdd_shift vdd_shift 0 {vdd}
vddh_shift vddh_shift 0 {vddh}
xshift q dout 0 vdd_shift vddh_shift 0 level_shifter
cdout dout 0 10f
cq q 0 1f

* slow bitline ramp for the switching point
vramp ramp_src 0 pwl(0 {vdd} 900n 0)
rramp ramp_src rbl_trip 2k
xtrip rbl_trip 0 q_trip vdd_trip 0 sense_latch
cq_trip q_trip 0 3f

.tran 20p 900n

* strobe to q, each edge
.meas tran t_fall1 trig v(strobe) val={vdd/2} rise=1 td=150n targ v(q) val={vdd/2} fall=1 td=150n
.meas tran t_rise1 trig v(strobe) val={vdd/2} rise=1 td=350n targ v(q) val={vdd/2} rise=1 td=350n
.meas tran t_fall2 trig v(strobe) val={vdd/2} rise=1 td=550n targ v(q) val={vdd/2} fall=1 td=550n
.meas tran t_rise2 trig v(strobe) val={vdd/2} rise=1 td=750n targ v(q) val={vdd/2} rise=1 td=750n
.meas tran t_strobe_q_ns param='1e9*max(max(t_fall1, t_rise1), t_rise2)'
.meas tran t_strobe_q_short_ns param='1e9*t_fall2'

* sense transition to the master's true node, the latch's setup time
.meas tran t_setup trig v(rbl) val={vdd/2} fall=1 td=150n targ v(xlatch.master) val={vdd/2} rise=1 td=150n
.meas tran t_setup_ns param='1e9*t_setup'

* q where it must hold, through strobe release, precharge and park
.meas tran q1a find v(q) at=99n
.meas tran q1b find v(q) at=150n
.meas tran q0a find v(q) at=205n
.meas tran q0b find v(q) at=355n
.meas tran q1c find v(q) at=405n
.meas tran q1d find v(q) at=555n
.meas tran q0c find v(q) at=605n
.meas tran q0d find v(q) at=755n
.meas tran q1e find v(q) at=805n
.meas tran q1f find v(q) at=895n
.meas tran q_high_min_v param='min(min(min(q1a, q1b), min(q1c, q1d)), min(q1e, q1f))'
.meas tran q_low_max_v param='max(max(q0a, q0b), max(q0c, q0d))'

* switching point
.meas tran v_trip find v(rbl_trip) when v(xtrip.sense)={vdd/2} rise=1
.meas tran trip_fraction param='v_trip/vdd'

* parked supply current, q low then q high
.meas tran i_park0 avg i(vdd) from=670n to=700n
.meas tran i_park1 avg i(vdd) from=870n to=900n
.meas tran i_park_na param='1e9*max(abs(i_park0), abs(i_park1))'

.end
