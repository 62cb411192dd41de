* hold_snm: hold static noise margin of qsram_cell, both states, bitlines parked and driven


vdd vdd 0 {vdd}

* Leakage of femtoamperes sets the held 1, so gmin and abstol sit far below it.
.options gmin=1e-18 abstol=1e-18
* slow noise ramp, quasi-static against the cell's leakage time constants
vsweep nsw 0 pwl(0 0 10 0.5)

* one cell per case, sharing the noise sweep
* noise opposes the held state: the high node's gates see it low, the low node's gates see it high

* stored 1 (qb high), bitlines at vdd
xc1 0 0 bl1 blb1 0 vdd 0 q1 qb1 gq1 gqb1 qsram_loop
vbl1 bl1 0 {vdd}
vblb1 blb1 0 {vdd}
eq1 gq1 q1 nsw 0 1
eqb1 gqb1 qb1 nsw 0 -1

* stored 1, blb pulled low by a write elsewhere in the column
xc2 0 0 bl2 blb2 0 vdd 0 q2 qb2 gq2 gqb2 qsram_loop
vbl2 bl2 0 {vdd}
vblb2 blb2 0 0
eq2 gq2 q2 nsw 0 1
eqb2 gqb2 qb2 nsw 0 -1

* stored 0 (qb low), bitlines at vdd
xc3 0 0 bl3 blb3 0 vdd 0 q3 qb3 gq3 gqb3 qsram_loop
vbl3 bl3 0 {vdd}
vblb3 blb3 0 {vdd}
eq3 gq3 q3 nsw 0 -1
eqb3 gqb3 qb3 nsw 0 1

* stored 0, bl pulled low by a write elsewhere
xc4 0 0 bl4 blb4 0 vdd 0 q4 qb4 gq4 gqb4 qsram_loop
vbl4 bl4 0 0
vblb4 blb4 0 {vdd}
eq4 gq4 q4 nsw 0 -1
eqb4 gqb4 qb4 nsw 0 1

.ic v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd}
.ic v(q3)={vdd} v(qb3)=0 v(q4)={vdd} v(qb4)=0

.control

* A DC sweep of this loop lands on its metastable point, so the ramp runs in time.
tran 5m 10 0 10m
wrdata hold_snm.dat v(nsw) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4)
.endc
.end
