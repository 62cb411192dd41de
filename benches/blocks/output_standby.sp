* output_standby: parked current of a sense latch and its level shifter, q low and q high

.include ../../netlist/sense_latch.spice
.include ../../netlist/level_shifter.spice

* each block on supplies of its own, so that every current is read alone
vlatch0 vdd_latch0 0 {vdd}
vshift0 vdd_shift0 0 {vdd}
vshifth0 vddh_shift0 0 {vddh}
vlatch1 vdd_latch1 0 {vdd}
vshift1 vdd_shift1 0 {vdd}
vshifth1 vddh_shift1 0 {vddh}

* one read each, then park with the strobe low for 20 us
* Path 0 reads a 0 (read bitline low), path 1 reads a 1 (high until park at 100 ns).
vstb stb_src 0 pwl(0 0 20n 0 20.3n {vdd} 60n {vdd} 60.3n 0)
rstb stb_src strobe 1k
vbl1 bl1_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rbl0 0 rbl0 2k
rbl1 bl1_src rbl1 2k

xlatch0 rbl0 strobe q0 vdd_latch0 0 sense_latch
xshift0 q0 dout0 0 vdd_shift0 vddh_shift0 0 level_shifter
cdout0 dout0 0 10f
xlatch1 rbl1 strobe q1 vdd_latch1 0 sense_latch
xshift1 q1 dout1 0 vdd_shift1 vddh_shift1 0 level_shifter
cdout1 dout1 0 10f

* Picoamperes are measured, so gmin and abstol sit far below them.
.options klu method=gear gmin=1e-18 abstol=1e-16
.tran 1n 20u 0 20n

* two windows after the state has settled, the later one reported
.meas tran latch0_a avg i(vlatch0) from=10u to=15u
.meas tran latch0_b avg i(vlatch0) from=15u to=20u
.meas tran latch1_a avg i(vlatch1) from=10u to=15u
.meas tran latch1_b avg i(vlatch1) from=15u to=20u
.meas tran shift0_b avg i(vshift0) from=15u to=20u
.meas tran shift1_b avg i(vshift1) from=15u to=20u
.meas tran shifth0_a avg i(vshifth0) from=10u to=15u
.meas tran shifth0_b avg i(vshifth0) from=15u to=20u
.meas tran shifth1_a avg i(vshifth1) from=10u to=15u
.meas tran shifth1_b avg i(vshifth1) from=15u to=20u

.meas tran latch_q0_na param='-1e9*latch0_b'
.meas tran latch_q1_na param='-1e9*latch1_b'
.meas tran shifter_vdd_in0_na param='-1e9*shift0_b'
.meas tran shifter_vdd_in1_na param='-1e9*shift1_b'
.meas tran shifter_vddh_in0_na param='-1e9*shifth0_b'
.meas tran shifter_vddh_in1_na param='-1e9*shifth1_b'
.meas tran latch_drift_pct param='100*max(abs(latch0_b/latch0_a - 1), abs(latch1_b/latch1_a - 1))'
.meas tran shifter_vddh_drift_pct param='100*max(abs(shifth0_b/shifth0_a - 1), abs(shifth1_b/shifth1_a - 1))'

* 16 latches and 16 shifters from vdd, the worse state
.meas tran output_path_vdd_na param='16*max(latch_q0_na + shifter_vdd_in0_na, latch_q1_na + shifter_vdd_in1_na)'
.meas tran output_path_vddh_na param='16*max(shifter_vddh_in0_na, shifter_vddh_in1_na)'

* the parked state, checked in the report
.meas tran q0_v find v(q0) at=19.9u
.meas tran q1_v find v(q1) at=19.9u
.meas tran dout0_v find v(dout0) at=19.9u
.meas tran dout1_v find v(dout1) at=19.9u

.end
