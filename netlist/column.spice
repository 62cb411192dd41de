* column: sixteen qsram_cell on one bitline pair and read bitline, with precharge and park

.subckt column wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl blb rbl pre park vpre vdd vss

* cells
xcell0 wwl0 rwl0 bl blb rbl vdd vss qsram_cell
xcell1 wwl1 rwl1 bl blb rbl vdd vss qsram_cell
xcell2 wwl2 rwl2 bl blb rbl vdd vss qsram_cell
xcell3 wwl3 rwl3 bl blb rbl vdd vss qsram_cell
xcell4 wwl4 rwl4 bl blb rbl vdd vss qsram_cell
xcell5 wwl5 rwl5 bl blb rbl vdd vss qsram_cell
xcell6 wwl6 rwl6 bl blb rbl vdd vss qsram_cell
xcell7 wwl7 rwl7 bl blb rbl vdd vss qsram_cell
xcell8 wwl8 rwl8 bl blb rbl vdd vss qsram_cell
xcell9 wwl9 rwl9 bl blb rbl vdd vss qsram_cell
xcell10 wwl10 rwl10 bl blb rbl vdd vss qsram_cell
xcell11 wwl11 rwl11 bl blb rbl vdd vss qsram_cell
xcell12 wwl12 rwl12 bl blb rbl vdd vss qsram_cell
xcell13 wwl13 rwl13 bl blb rbl vdd vss qsram_cell
xcell14 wwl14 rwl14 bl blb rbl vdd vss qsram_cell
xcell15 wwl15 rwl15 bl blb rbl vdd vss qsram_cell

* read bitline precharge and park
* pre swings to vddh, so this nfet pulls rbl to exactly vdd and restores it fast at 0.72 V.
* Its drain is the periphery's switched vdd, which is cut off in deep sleep.
xpre vpre pre rbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpark rbl park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends column
