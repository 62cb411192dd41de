* write_driver: one column's complementary write driver, bitlines held at vdd otherwise

.subckt write_driver w0 w1 bl blb vdd vddh vss

* pull-downs, w1 writes a 1 by pulling bl low, w0 a 0 by pulling blb low
* 16 access drains and wire, about 15 fF, pulled down within 2 ns at ss
xbl_pd bl w1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xblb_pd blb w0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* select inverters at vddh
* The nfets are off in standby with vddh across them, so they are a little longer than minimum.
xw1_p w1_n w1 vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xw1_n w1_n w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.122 ad=0.122 ps=1.42 pd=1.42
xw0_p w0_n w0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xw0_n w0_n w0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.122 ad=0.122 ps=1.42 pd=1.42

* pull-ups
* nfets with their gates at vddh pull the bitlines to exactly vdd, fast at 0.72 V, and hold
* them there in standby.
xbl_pu vdd w1_n bl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xblb_pu vdd w0_n blb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

.ends write_driver
