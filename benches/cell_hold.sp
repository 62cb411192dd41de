* cell_hold: hold current of one qsram_cell in each state, standby bias

.include ../netlist/qsram_cell.spice

* Femtoamperes set the held 1, so gmin and abstol sit far below the current measured.
.options gmin=1e-18 abstol=1e-18

* bitlines at vdd, read bitline parked, word lines low, every terminal on its own source
vvdd0 vdd0 0 {vdd}
vbl0 bl0 0 {vdd}
vblb0 blb0 0 {vdd}
vrbl0 rbl0 0 0
vvss0 vss0 0 0
xhold0 0 0 bl0 blb0 rbl0 vdd0 vss0 qsram_cell

vvdd1 vdd1 0 {vdd}
vbl1 bl1 0 {vdd}
vblb1 blb1 0 {vdd}
vrbl1 rbl1 0 0
vvss1 vss1 0 0
xhold1 0 0 bl1 blb1 rbl1 vdd1 vss1 qsram_cell

.ic v(xhold0.q)={vdd} v(xhold0.qb)=0 v(xhold1.q)=0 v(xhold1.qb)={vdd}

* At ff, 70 C the held 1 settles within microseconds; the two windows show it has.
.tran 10u 2m
.meas tran total0_early avg i(vvss0) from=1m to=1.5m
.meas tran total0_late avg i(vvss0) from=1.5m to=2m
.meas tran total1_early avg i(vvss1) from=1m to=1.5m
.meas tran total1_late avg i(vvss1) from=1.5m to=2m
.meas tran q1_level find v(xhold1.q) at=2m
.meas tran qb1_level find v(xhold1.qb) at=2m
.meas tran q0_level find v(xhold0.q) at=2m
.meas tran qb0_level find v(xhold0.qb) at=2m

.meas tran i_cell0_pa param='total0_late*1e12'
.meas tran i_cell1_pa param='total1_late*1e12'
.meas tran i_cell_pa param='max(total0_late, total1_late)*1e12'
.meas tran moved_pct param='100*max(abs(total0_late - total0_early)/abs(total0_late), abs(total1_late - total1_early)/abs(total1_late))'
* both cells still hold their bit at the end, 1 when they do
.meas tran held param='(qb1_level - q1_level > vdd/4 && q0_level - qb0_level > vdd/4) ? 1 : 0'
.end
