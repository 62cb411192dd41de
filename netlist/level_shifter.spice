* level_shifter: vdd-level read data to a 1.8 V dout

.subckt level_shifter in out clamp vdd vddh vss

* input complement at vdd
* Long pfet: with in high it is off in standby, and a short lvt pfet leaks far too much hot.
* Wide because in_b's rise through it sets the falling output at ss, 0 C.
xinb_p in_b in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xinb_n in_b in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* input pair
* Sized at fs, 0 C, 0.72 V, where these gates are slowest against the fastest load pfets.
xin_n1 node_b in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xin_n2 node in_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cross-coupled load at vddh
* Each side's load is topped by a pfet gated from that side's own input. A high input leaves
* it at |vgs| = vddh - vdd, near threshold, so the input nfet meets little fight even at fs.
xlim_p1 lim_b in vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload_p1 node_b node lim_b vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlim_p2 lim in_b vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Holding 0, load_p2 and the out pfet are off with vddh across them, so both are longer than
* minimum. load_p1, off when holding 1, stays short because a longer one slows the falling output
* at fs past 3 ns. A shifter holding 1 therefore keeps a few nA of vddh leakage at ff, 70 C.
xload_p2 node node_b lim vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42

* dout driver, pin and wire
* Narrow as well as long, so that node_b carries no more gate than before.
xout_p out node_b vddh vddh sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 as=0.174 ad=0.174 ps=1.78 pd=1.78
xout_n out node_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* dout clamp, on in deep sleep while both supplies of the shifter are cut off
* Long, because it sits off under a high dout with vddh across it in every other mode.
xclamp out clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends level_shifter
