* write_driver: one column's complementary write driver, bitlines held at vdd otherwise

.subckt write_driver w0 w1 isolate_b bl blb vdd vddh vss

* The driver stays on the array's own vdd and the always-on vddh in deep sleep, and holds both
* bitlines at vdd while isolate_b is low, whatever the unpowered control drives on w0 and w1.

* pull-downs, w1 writes a 1 by pulling bl low, w0 a 0 by pulling blb low
* 16 access drains and wire, about 15 fF, pulled down within 2 ns at ss. The isolate_b nfet in
* series opens the path in deep sleep. Both are wider than a lone pull-down for the same pull.
xbl_pd bl w1 bl_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.21 ps=3.58 pd=1.78
xbl_iso bl_s isolate_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.21 ad=0.435 ps=1.78 pd=3.58
xblb_pd blb w0 blb_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.21 ps=3.58 pd=1.78
xblb_iso blb_s isolate_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.21 ad=0.435 ps=1.78 pd=3.58

* select nands at vddh, each the inverse of its data line while awake and high while isolated
* The nfets are off in standby with vddh across them, so they are a little longer than minimum.
xw1_p w1_n w1 vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xw1_iso_p w1_n isolate_b vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw1_n w1_n w1 w1_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.244 ad=0.122 ps=2.26 pd=1.13
xw1_iso_n w1_s isolate_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.122 ad=0.244 ps=1.13 pd=2.26
xw0_p w0_n w0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xw0_iso_p w0_n isolate_b vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw0_n w0_n w0 w0_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.244 ad=0.122 ps=2.26 pd=1.13
xw0_iso_n w0_s isolate_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.122 ad=0.244 ps=1.13 pd=2.26

* pull-ups
* nfets with their gates at vddh pull the bitlines to exactly vdd, fast at 0.72 V, and hold
* them there in standby and deep sleep.
xbl_pu vdd w1_n bl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xblb_pu vdd w0_n blb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

.ends write_driver
