* level_shifter: delay, energy, trip points and leakage into the dout pin load

.include ../../netlist/level_shifter.spice

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* input from a vdd-level driver, 2 kohm and 0.5 ns edges
* Two up-down cycles 50 ns apart, then long holds low and high for leakage.
vsource source 0 pwl(0 0 20n 0 20.5n {vdd} 70n {vdd} 70.5n 0
+ 120n 0 120.5n {vdd} 170n {vdd} 170.5n 0 700n 0 700.5n {vdd} 1300n {vdd})
rsource source in 2k

xshift in out 0 vdd vddh 0 level_shifter
cload out 0 10f

* trip points, a slow ramp up and down on a shifter with steady rails
vvdd_trip vdd_trip 0 {vdd}
vvddh_trip vddh_trip 0 {vddh}
vramp ramp_src 0 pwl(0 0 600n {vdd} 700n {vdd} 1300n 0)
rramp ramp_src in_trip 2k
xtrip in_trip out_trip 0 vdd_trip vddh_trip 0 level_shifter
cload_trip out_trip 0 10f

* Leakage of tens of picoamperes is measured, so abstol sits well below it.
.options abstol=1e-15
.tran 10p 1300n

* delay, in 50 % to out 50 %
.meas tran rise1 trig v(in) val={vdd/2} rise=1 targ v(out) val={vddh/2} rise=1
.meas tran rise2 trig v(in) val={vdd/2} rise=2 targ v(out) val={vddh/2} rise=2
.meas tran rise3 trig v(in) val={vdd/2} rise=3 targ v(out) val={vddh/2} rise=3
.meas tran fall1 trig v(in) val={vdd/2} fall=1 targ v(out) val={vddh/2} fall=1
.meas tran fall2 trig v(in) val={vdd/2} fall=2 targ v(out) val={vddh/2} fall=2
.meas tran t_rise_ns param='max(max(rise1, rise2), rise3)*1e9'
.meas tran t_fall_ns param='max(fall1, fall2)*1e9'

* energy over the two whole cycles, four toggles
* Both rails and the input pin count, since a low input sinks the load's current through the
* driver. The source sits at vdd or 0 outside its edges, so its energy is vdd times its charge.
.meas tran q_vdd integ i(vvdd) from=15n to=215n
.meas tran q_vddh integ i(vvddh) from=15n to=215n
.meas tran q_in1 integ i(vsource) from=20n to=70.5n
.meas tran q_in2 integ i(vsource) from=120n to=170.5n
.meas tran e_toggle_fj param='-(q_vdd*vdd + q_vddh*vddh + (q_in1 + q_in2)*vdd)/4*1e15'

* trip points, in on the way up and on the way down
.meas tran v_trip_rise find v(in_trip) when v(out_trip)={vddh/2} rise=1
.meas tran v_trip_fall find v(in_trip) when v(out_trip)={vddh/2} fall=1
.meas tran trip_rise_fraction param='v_trip_rise/vdd'
.meas tran trip_fall_fraction param='v_trip_fall/vdd'

* settled leakage, in low then in high
.meas tran vdd_low avg i(vvdd) from=600n to=700n
.meas tran vdd_high avg i(vvdd) from=1200n to=1300n
.meas tran vddh_low avg i(vvddh) from=600n to=700n
.meas tran vddh_high avg i(vvddh) from=1200n to=1300n
.meas tran i_leak_vdd_na param='max(abs(vdd_low), abs(vdd_high))*1e9'
.meas tran i_leak_vddh_na param='max(abs(vddh_low), abs(vddh_high))*1e9'

* settled levels of out, checked in the report
.meas tran out_low find v(out) at=690n
.meas tran out_high find v(out) at=1290n

.end
