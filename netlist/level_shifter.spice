* level_shifter: vdd-level read data to a 1.8 V dout

.subckt level_shifter in out clamp vdd vddh vss

* input pair
* in pulls node_b down, and pulls node down itself through a pass nfet whose gate sits at vdd, so
* the shifter needs no complement of its input and draws nothing from vdd in standby. A low input
* therefore sinks node's charge, and the weak pull-up on node, through the latch.
* Both 0.35 um long, where nfet_01v8_lvt carries most at fs, 0 C, against the fastest load pfets.
xin_n1 node_b in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Narrow, because while it is on its channel adds to the load on the latch output.
xpass node vdd in vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.35 as=0.348 ad=0.348 ps=2.98 pd=2.98

* cross-coupled load at vddh
* Each side's load is topped by a limiting pfet that is weak while its side is being pulled down.
* lim_p1 is gated from in, near threshold (vddh - vdd) when in is high. Long, so that in_n1 wins at
* fs, 0 C, with in still well below vdd.
xlim_p1 lim_b in vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload_p1 node_b node lim_b vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* lim_p2 has no complement of in to gate it, so it sits at vdd, always near threshold. Long, so
* that the pass nfet, with little gate drive at fs, 0 C, pulls node down against it.
xlim_p2 lim vdd vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=1.6 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Holding 0, load_p2 and the out pfet are off with vddh across them, so both are longer than
* minimum. load_p1, off when holding 1, stays short for the falling output at fs.
xload_p2 node node_b lim vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42

* dout driver
xout_p out node_b vddh vddh sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 as=0.174 ad=0.174 ps=1.78 pd=1.78
xout_n out node_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* dout clamp, on in deep sleep while both supplies of the shifter are cut off
* Long, because it sits off under a high dout with vddh across it in every other mode.
xclamp out clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends level_shifter
