* reference_8t: same-sized 8T cell for the leakage comparison, the QSRAM cell without its header

.subckt reference_8t wwl rwl bl blb rbl vdd vss
xpu_q q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpu_qb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xacc_q bl wwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xacc_qb blb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrd_wl rbl rwl rd_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.244 ad=0.118 ps=2.26 pd=1.12
xrd_q rd_mid q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.118 ad=0.244 ps=1.12 pd=2.26
.ends reference_8t
