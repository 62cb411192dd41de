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
* Twice minimum width: at ss, 0 C, 0.72 V the q-gated device carries only about 1 uA a 0.42 um.
xrd_wl rbl rwl rd_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.244 ad=0.118 ps=2.26 pd=1.12
xrd_q rd_mid gq vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.118 ad=0.244 ps=1.12 pd=2.26

.ends qsram_loop
