* header_sweep: the cut-off state (qb high) of one qsram_loop and of its 8T twin, standby bias

* every terminal on its own source, so that each path's current is read apart
vvdd_cell vdd_cell 0 {vdd}
vbl_cell bl_cell 0 {vdd}
vblb_cell blb_cell 0 {vdd}
vrbl_cell rbl_cell 0 0
vvss_cell vss_cell 0 0
xcell 0 0 bl_cell blb_cell rbl_cell vdd_cell vss_cell q_cell qb_cell q_cell qb_cell qsram_loop

vvdd_8t vdd_8t 0 {vdd}
vbl_8t bl_8t 0 {vdd}
vblb_8t blb_8t 0 {vdd}
vrbl_8t rbl_8t 0 0
vvss_8t vss_8t 0 0
x8t 0 0 bl_8t blb_8t rbl_8t vdd_8t vss_8t q_8t qb_8t q_8t qb_8t reference_loop

.ic v(q_cell)=0 v(qb_cell)={vdd} v(q_8t)=0 v(qb_8t)={vdd}

.control
save i(vvdd_cell) i(vbl_cell) i(vblb_cell) i(vrbl_cell) i(vvss_cell)
+ i(vvdd_8t) i(vbl_8t) i(vblb_8t) i(vrbl_8t) i(vvss_8t) v(q_cell) v(qb_cell) v(xcell.vvdd)
* The weakest headers take some 80 ms at tt to pull the rail down to where they pass what the
* cell leaks, so the run is 200 ms and the windows end at 100 and 200 ms.
tran 0.2m 200m
wrdata header_sweep.dat i(vvdd_cell) i(vbl_cell) i(vblb_cell) i(vrbl_cell) i(vvss_cell)
+ i(vvdd_8t) i(vbl_8t) i(vblb_8t) i(vrbl_8t) i(vvss_8t) v(q_cell) v(qb_cell) v(xcell.vvdd)
quit 0
.endc
.end
