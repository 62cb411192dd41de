* strobe_delay: replica read-stack delay from rd_start to the sense strobe, 3-bit trim

.subckt strobe_delay start trim0 trim1 trim2 ibias strobe vdd vddh vss

* precharge, off while start is high
xpre dyn start vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* replica read stacks
xrep_wl0 dyn start mid0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.059 ps=1.42 pd=0.70
xrep_q0 mid0 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.059 ad=0.122 ps=0.70 pd=1.42
xrep_wl1 dyn start mid1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.059 ps=1.42 pd=0.70
xrep_q1 mid1 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.059 ad=0.122 ps=0.70 pd=1.42

* load capacitance
xbase0 dyn vddh dyn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbase1 dyn vddh dyn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbase2 dyn vddh dyn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcap0 dyn trim0 dyn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcap1a dyn trim1 dyn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcap1b dyn trim1 dyn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcap2a dyn trim2 dyn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcap2b dyn trim2 dyn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcap2c dyn trim2 dyn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcap2d dyn trim2 dyn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bias sink
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* detector and strobe driver
xdet_p det dyn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdet_n det dyn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmid_p detb det vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmid_n detb det vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xout_p strobe detb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 as=0.435 ad=0.435 ps=3.58 pd=3.58
xout_n strobe detb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

.ends strobe_delay
