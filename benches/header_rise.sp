* header_rise: q of one qsram_loop after a write of 0 that ends a long hold of 1

.options gmin=1e-18 abstol=1e-18 chgtol=1e-17 reltol=1e-4

vdd vdd 0 {vdd}
vbl bl 0 {vdd}

* write 0 at 0.5 s, once the held 1 has settled: blb low and the word line at vddh for the 50 ns
* low phase of the clock, blb back at vdd as the line falls
vwwl wwl 0 pwl(0 0 0.5 0 0.5000000002 {vddh} 0.50000005 {vddh} 0.5000000502 0)
vblb blb 0 pwl(0 {vdd} 0.5 {vdd} 0.5000000002 0 0.50000005 0 0.5000000502 {vdd})
xcell wwl 0 bl blb 0 vdd 0 q qb q qb qsram_loop

.ic v(q)=0 v(qb)={vdd}

.control
save v(wwl) v(q) v(qb) v(xcell.vvdd)
* Steps are held to 10 us through the hold. Left free they grew to tens of milliseconds, and
* the step then collapsed at the word line's rising edge.
tran 1n 0.50001 0 10u
wrdata header_rise.dat v(wwl) v(q) v(qb) v(xcell.vvdd)
quit 0
.endc
.end
