* standby_strobe: delay line and one latch for milliseconds of standby with ibias stopped

.include ../../netlist/strobe_delay.spice
.include ../../netlist/sense_latch.spice

.param ibias=0.5u

vdd vdd 0 {vdd}
vdd_delay vdd_delay 0 {vdd}
vddh vddh 0 {vddh}

* one read of a 1 at code 3, then standby
* start falls at 60 ns, ibias stops over the next 10 ns and rbl is parked at 65 ns.
vstart start_src 0 pwl(0 0 10n 0 10.2n {vddh} 60n {vddh} 60.2n 0)
rstart start_src start 1k
cstart start 0 {load_array_wire}
rtrim0 vddh trim0 10k
rtrim1 vddh trim1 10k
rtrim2 0 trim2 10k
ibias vddh ibias pwl(0 {ibias} 60n {ibias} 70n 0)
cbias_line ibias 0 200f
vrbl rbl_src 0 pwl(0 {vdd} 65n {vdd} 65.5n 0)
rrbl rbl_src rbl 2k
crbl rbl 0 {load_rbl}

xdelay start trim0 trim1 trim2 ibias strobe vdd_delay vddh 0 strobe_delay
xlatch rbl strobe q vdd 0 sense_latch
* the other 15 latches' strobe inputs and the wire across the array
cstrobe strobe 0 {15*load_strobe_latch + load_array_wire}
xshift q dout 0 vdd vddh 0 level_shifter
cdout dout 0 10f

* Picoampere leakage decides this state, so gmin and abstol sit far below it.
.options method=gear gmin=1e-18 abstol=1e-17
.tran 0.1n 3m 0 10u

* the read
.meas tran t_strobe trig v(start) val={vddh/2} rise=1 targ v(strobe) val={vdd/2} rise=1
.meas tran t_strobe_ns param='1e9*t_strobe'
.meas tran q_read find v(q) at=59n

* standby from 100 ns on
.meas tran det_max max v(xdelay.det) from=100n to=3m
.meas tran strobe_max max v(strobe) from=100n to=3m
.meas tran q_min min v(q) from=100n to=3m
.meas tran det_max_mv param='1e3*det_max'
.meas tran strobe_max_mv param='1e3*strobe_max'
.meas tran q_held param='(q_read > 0.9*vdd && q_min > 0.9*vdd) ? 1 : 0'
.meas tran ibias_end find v(ibias) at=3m
.meas tran ibias_end_mv param='1e3*ibias_end'
.meas tran i_vdd_end avg i(vdd_delay) from=2.5m to=3m
.meas tran delay_vdd_na param='-1e9*i_vdd_end'

.end
