* sense_latch: skewed read-bitline inverter and a strobe-edge flip-flop

.subckt sense_latch rbl strobe q vdd vss

* bitline inverter
* A strong pfet against a long, narrow nfet puts the switching point near 0.65 vdd, so a
* stored 0 is seen after a short discharge and leakage has far to go.
xsense_p sense rbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsense_n sense rbl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* strobe complement
* strobe_b falling opens the slave pull-up, so the nfet is the wide one.
xstrobe_p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
xstrobe_n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* master, open while strobe is low
* The precharge must raise master_b through these two pfets before the next strobe, 35 ns at sf,
* 0 C. The sense-gated one is off in standby with vdd across it, so it is long, but not so long
* that the reset misses the strobe. It sits below the strobe-gated one to get its full gate drive.
xmin_p2 min_p strobe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.059 ps=1.42 pd=0.70
xmin_p1 master_b sense min_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 as=0.059 ad=0.122 ps=0.70 pd=1.42
xmin_n2 master_b strobe_b min_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xmin_n1 min_n sense vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.29 ad=0.58 ps=2.29 pd=4.58

* master keeper, closed while strobe is high
* master drives the slave's wide outer pfet and must rise within the latch's setup time after a
* read-0 sense edge. master_p is on in standby, so its width costs no leakage.
xmaster_p master master_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmaster_n master master_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmkeep_p1 mkeep_p master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.059 ps=1.42 pd=0.70
xmkeep_p2 master_b strobe_b mkeep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.059 ad=0.122 ps=0.70 pd=1.42
xmkeep_n2 master_b strobe mkeep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.059 ps=1.42 pd=0.70
xmkeep_n1 mkeep_n master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.059 ad=0.122 ps=0.70 pd=1.42

* slave, open while strobe is high, its node is q
* The pull-up stack sets strobe to q at sf, 0 C, and is the latch's standby current when it holds
* 0 (both pfets off, master high with rbl parked). Its leakage is set by the 0.55 um outer pfet
* and barely grows with width in the kit's model, so the width buys speed for little current.
xsin_p1 sin_p master vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.55 as=2.03 ad=1.02 ps=14.58 pd=7.29
xsin_p2 q strobe_b sin_p vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.44 ad=0.87 ps=3.29 pd=6.58
* 0.35 um long, where nfet_01v8_lvt carries most at ss and fs. A low q also sinks the shifter's
* pull-up through its pass nfet.
xsin_n2 q strobe sin_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.29 ps=4.58 pd=2.29
xsin_n1 sin_n master vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.29 ad=0.58 ps=2.29 pd=4.58

* slave keeper, closed while strobe is low
* q_b only has to settle before the strobe falls, tens of ns later. Its pfet is kept short enough
* to do that at sf, 0 C, and long enough to leak little when q is high.
xqb_p q_b q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 as=0.122 ad=0.122 ps=1.42 pd=1.42
xqb_n q_b q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xskeep_p1 skeep_p q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.059 ps=1.42 pd=0.70
xskeep_p2 q strobe skeep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.059 ad=0.122 ps=0.70 pd=1.42
* lvt, because during a precharge the off inner slave pfet leaks into a held 0 at fs, 70 C
xskeep_n2 q strobe_b skeep_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.059 ps=1.42 pd=0.70
xskeep_n1 skeep_n q_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.059 ad=0.122 ps=0.70 pd=1.42

.ends sense_latch
