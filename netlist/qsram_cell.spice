* qsram_cell: 9T quasi-static bitcell, stored bit is the level of qb

.subckt qsram_cell wwl rwl bl blb rbl vdd vss
xloop wwl rwl bl blb rbl vdd vss q qb q qb qsram_loop
.ends qsram_cell

* the cell with its feedback opened at the gates, for the margin benches
* gq feeds every gate driven from q, gqb every gate driven from qb
.subckt qsram_loop wwl rwl bl blb rbl vdd vss q qb gq gqb

* supply cut-off header, two in series
* With qb high the header passes what the cell leaks once the rail has dropped by 0.13 V at tt.
* That saves only the drain-bias share of the off pull-down's current, 4% against the 8T cell,
* and no size saves 1.5 times because the pull-down on qb and the access on q carry the rest.
* A single header of about the same strength lost the held 1 with blb low at sf in 1 of 200
* mismatch samples. Two in series average out the threshold mismatch that sets the rail.
xheader_top header_mid gqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.176 ps=2.26 pd=2.1
xheader vvdd gqb header_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.176 ad=0.244 ps=2.1 pd=2.26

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
