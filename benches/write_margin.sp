* write_margin: bitline-sweep write margin of qsram_cell, write 0 and write 1

vdd vdd 0 {vdd}
vwwl wwl 0 {vddh}
vsweep nsw 0 0

* the low bitline sits at the noise, the high one at vdd less the noise
ehigh high 0 vdd nsw 1

* write 0 over a stored 1: blb low
xw0 wwl 0 high nsw 0 vdd 0 q0 qb0 q0 qb0 qsram_loop

* write 1 over a stored 0: bl low
xw1 wwl 0 nsw high 0 vdd 0 q1 qb1 q1 qb1 qsram_loop

.nodeset v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0

.control
* Swept downwards from reversed drive, so each cell starts on its old branch.
dc vsweep 0.5 0 -0.0025
wrdata write_margin.dat v(q0) v(qb0) v(q1) v(qb1)
* CPU time of the whole run
shell python3 -c "f = open('/proc/$$/stat').read().rsplit(')', 1)[1].split(); import os; print('cpu_s', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
