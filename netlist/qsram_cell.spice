* qsram_cell: 9T quasi-static bitcell, stored bit is the level of qb

.subckt qsram_cell wwl rwl bl blb rbl vdd vss
xloop wwl rwl bl blb rbl vdd vss q qb q qb qsram_loop
.ends qsram_cell

* the cell with its feedback opened at the gates, for the margin benches
* gq feeds every gate driven from q, gqb every gate driven from qb
.subckt qsram_loop wwl rwl bl blb rbl vdd vss q qb gq gqb

* supply cut-off header
* Minimum length on purpose: its off current must beat the long pull-down's, so a held 1 stays up.
xheader vvdd gqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* cross-coupled pair
* Pull-ups are long so that, off, they leak far less than the header and cost no hold current.
xpu_q q gqb vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpu_qb qb gq vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Long pull-downs stand in for a high-threshold device.
xpd_q q gqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpd_qb qb gq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

* write access, wwl swings to vddh
xacc_q bl wwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xacc_qb blb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* read buffer, gated from q which is driven in both states
* Four times minimum width. At ss, 0 C, 0.72 V the q-gated device runs near threshold, so the
* read-0 time goes exponentially with its threshold mismatch, and the area narrows that spread.
xrd_wl rbl rwl rd_mid vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.487 ad=0.235 ps=3.94 pd=1.96
xrd_q rd_mid gq vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.235 ad=0.487 ps=1.96 pd=3.94

.ends qsram_loop
