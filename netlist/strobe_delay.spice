* strobe_delay: replica read-stack delay from rd_start to the sense strobe, 3-bit trim

.subckt strobe_delay start trim0 trim1 trim2 ibias strobe vdd vddh vss

* ramp precharge, off while start is high
* Gated at vddh, so it is firmly off during the ramp. Restores the largest trim load in a few ns.
xpre ramp start vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* replica read stack
* The same two devices as the cell's read buffer, driven as a selected stored 0 is: the word-line
* device from a vddh-level start, the data device from vdd.
xrd_wl ramp start rd_mid vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.487 ad=0.235 ps=3.94 pd=1.96
xrd_q rd_mid vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.235 ad=0.487 ps=1.96 pd=3.94

* ramp load, trim code in binary
* Each unit, about 6 fF, adds about a third of a read-0 time at tt. The two fixed units put
* code 3 past the slow tail of 256 read stacks under mismatch, with the latch's setup after it.
xbase_a ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase_b ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xsw0 ramp trim0 cap0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xunit0 cap0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xsw1 ramp trim1 cap1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xunit1a cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1b cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xsw2 ramp trim2 cap2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xunit2a cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2b cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2c cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2d cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5

* bias, ibias sunk through the diode
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42

* detector supply, on only while start is high
* The nfet, gated at vddh, passes a full vdd and cuts the detector off in standby, so the detector
* pfet can be short and fast without leaking.
xdsup vdd start dsup vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ramp detector, pull-down starved to ibias
xdet_p det ramp dsup vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdet_n det ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42

* detector reset while start is low
* ibias stops in standby and its line takes hundreds of ns to return, so det is not left to the
* mirror. The reset holds it at vss between reads, with no drain voltage across it in standby.
* Both inverter devices are off at vddh in turn, so both are long.
xstart_b_p start_b start vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xstart_b_n start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdet_rst det start_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* detector to vddh
xdetb_p det_b det vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdetb_n det_b det vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xin_n1 high_b det vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xin_n2 high det_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlim_p1 lim_b det vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload_p1 high_b high lim_b vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlim_p2 lim det_b vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Off in standby with the full vddh across it, so longer than minimum.
xload_p2 high high_b lim vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42
* A minimum-length pfet_01v8 leaks about 20 nA/um at ff, 70 C with vddh across it. The up pfet
* keeps its short length, because a longer one switches only when high_b is lower and costs 0.3 ns
* at ss. A long pfet above it, off while start is low, takes the standby voltage instead.
xup_top up_top start_b vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xup_p up high_b up_top vddh sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xup_n up high_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* strobe driver, both devices gated at vddh
* An nfet pull-up from vddh drives the 16 latches fast at 0.72 V and leaks nothing in standby.
xout_up vdd up strobe vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xout_dn strobe high_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends strobe_delay
