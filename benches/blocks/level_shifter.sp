* level_shifter: vdd-level latch output to a 1.8 V dout, delay, energy and leakage

.include ../../netlist/level_shifter.spice

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* input from a vdd-level driver, 2 kohm and 0.5 ns edges
* Two up-down cycles 50 ns apart, then long holds low and high for leakage.
vsource source 0 pwl(0 0 20n 0 20.5n {vdd} 70n {vdd} 70.5n 0
+ 120n 0 120.5n {vdd} 170n {vdd} 170.5n 0 700n 0 700.5n {vdd} 1300n {vdd})
rsource source in 2k

xshift in out 0 vdd vddh 0 level_shifter

* dout pin, its buffer and wire
cload out 0 10f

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

* energy of both supplies over the two whole cycles, four toggles
.meas tran q_vdd integ i(vvdd) from=15n to=215n
.meas tran q_vddh integ i(vvddh) from=15n to=215n
.meas tran e_toggle_fj param='-(q_vdd*vdd + q_vddh*vddh)/4*1e15'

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
