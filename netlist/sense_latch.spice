* sense_latch: skewed read-bitline inverter and a strobe-edge flip-flop

.subckt sense_latch rbl strobe q vdd vss

* bitline inverter
* A strong pfet against a long, narrow nfet puts the switching point near 0.65 vdd, so a
* stored 0 is seen after a short discharge and leakage has far to go.
xsense_p sense rbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsense_n sense rbl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* strobe complement
* nfet_01v8_lvt gives only about 2.4 uA/um at ss, 0 C, 0.72 V, half the lvt pfet's, so the
* nfets on the strobe path are the wide ones.
xstrobe_p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
xstrobe_n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* master, open while strobe is low
* A minimum-length lvt pfet leaks over 100 nA at ff, 70 C. Every pfet that is off in standby
* (rbl parked, strobe low) is therefore long, or stacked under a second off pfet.
xmin_p1 min_p sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.059 ps=1.42 pd=0.70
xmin_p2 master_b strobe min_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.059 ad=0.122 ps=0.70 pd=1.42
xmin_n2 master_b strobe_b min_n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.435 ad=0.21 ps=3.58 pd=1.78
xmin_n1 min_n sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.21 ad=0.435 ps=1.78 pd=3.58

* master keeper, closed while strobe is high
* The true node drives the slave's wide, long pfet, and must settle in the nanosecond or so
* between a read-0 sense transition and the strobe.
xmaster_p master master_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmaster_n master master_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmkeep_p1 mkeep_p master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.059 ps=1.42 pd=0.70
xmkeep_p2 master_b strobe_b mkeep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.059 ad=0.122 ps=0.70 pd=1.42
xmkeep_n2 master_b strobe mkeep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.059 ps=1.42 pd=0.70
xmkeep_n1 mkeep_n master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.059 ad=0.122 ps=0.70 pd=1.42

* slave, open while strobe is high, its node is q
* Fed from master so that both pfets of the stack are off in standby, the outer one long.
xsin_p1 sin_p master vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.7 as=0.725 ad=0.35 ps=5.58 pd=2.78
xsin_p2 q strobe_b sin_p vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 as=0.35 ad=0.725 ps=2.78 pd=5.58
xsin_n2 q strobe sin_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.28 ps=4.58 pd=2.28
xsin_n1 sin_n master vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.28 ad=0.58 ps=2.28 pd=4.58

* slave keeper, closed while strobe is low
* Slow is fine here: q_b only has to settle before the strobe falls, tens of ns later.
xqb_p q_b q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xqb_n q_b q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xskeep_p1 skeep_p q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.059 ps=1.42 pd=0.70
xskeep_p2 q strobe skeep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.059 ad=0.122 ps=0.70 pd=1.42
xskeep_n2 q strobe_b skeep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.059 ps=1.42 pd=0.70
xskeep_n1 skeep_n q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.059 ad=0.122 ps=0.70 pd=1.42

.ends sense_latch
