* read_window: read-0 time against the leakage time of a read bitline holding a 1

.include ../netlist/column.spice
.include ../netlist/qsram_cell.spice
.include ../netlist/wordline_driver.spice
.include ../netlist/write_driver.spice
.include ../netlist/sense_latch.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* Cycle 1 writes every row, cycle 2 writes row 0 the other way, cycle 3 reads row 0.
* Column a reads a 0 among 1s, column b a 1 among 0s.
vall wall_source 0 pwl(0 0 50n 0 50.2n {vddh} 99.8n {vddh} 100n 0)
vrow0 w0_source 0 pwl(0 0 50n 0 50.2n {vddh} 99.8n {vddh} 100n 0 150n 0 150.2n {vddh} 199.8n {vddh} 200n 0)
vread rsel_source 0 pwl(0 0 250n 0 250.2n {vddh})
vpre pre_source 0 pwl(0 0 200n 0 200.2n {vddh} 249.8n {vddh} 250n 0)
vpark park_source 0 pwl(0 {vddh} 199.8n {vddh} 200n 0)
vfirst first_source 0 pwl(0 0 50n 0 50.2n {vddh} 99.8n {vddh} 100n 0)
vsecond second_source 0 pwl(0 0 150n 0 150.2n {vddh} 199.8n {vddh} 200n 0)
rall wall_source wsel_all 1k
rrow0 w0_source wsel0 1k
rread rsel_source rsel0 1k
rpre pre_source pre 1k
rpark park_source park 1k
rfirst first_source first 1k
rsecond second_source second 1k

* word lines shared by both columns, the other 14 columns as gate load
xrow0 wsel0 rsel0 wwl0 rwl0 vddh 0 wordline_driver
xrow1 wsel_all 0 wwl1 rwl1 vddh 0 wordline_driver
xrow2 wsel_all 0 wwl2 rwl2 vddh 0 wordline_driver
xrow3 wsel_all 0 wwl3 rwl3 vddh 0 wordline_driver
xrow4 wsel_all 0 wwl4 rwl4 vddh 0 wordline_driver
xrow5 wsel_all 0 wwl5 rwl5 vddh 0 wordline_driver
xrow6 wsel_all 0 wwl6 rwl6 vddh 0 wordline_driver
xrow7 wsel_all 0 wwl7 rwl7 vddh 0 wordline_driver
xrow8 wsel_all 0 wwl8 rwl8 vddh 0 wordline_driver
xrow9 wsel_all 0 wwl9 rwl9 vddh 0 wordline_driver
xrow10 wsel_all 0 wwl10 rwl10 vddh 0 wordline_driver
xrow11 wsel_all 0 wwl11 rwl11 vddh 0 wordline_driver
xrow12 wsel_all 0 wwl12 rwl12 vddh 0 wordline_driver
xrow13 wsel_all 0 wwl13 rwl13 vddh 0 wordline_driver
xrow14 wsel_all 0 wwl14 rwl14 vddh 0 wordline_driver
xrow15 wsel_all 0 wwl15 rwl15 vddh 0 wordline_driver
cload_wwl0 wwl0 0 32f
cload_rwl0 rwl0 0 31f

* Row 0 is written in cycle 1 too, the same way as the rest.
xwrite_a second first bla blba vdd vddh 0 write_driver
xwrite_b first second blb blbb vdd vddh 0 write_driver
xcol_a wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ bla blba rbla pre park vdd 0 column
xcol_b wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ blb blbb rblb pre park vdd 0 column
cwire_bla bla 0 8f
cwire_blba blba 0 8f
cwire_rbla rbla 0 8f
cwire_blb blb 0 8f
cwire_blbb blbb 0 8f
cwire_rblb rblb 0 8f

* sense stages, strobe held low, their own latch load on q
xsense_a rbla 0 qa vdd 0 sense_latch
xsense_b rblb 0 qb vdd 0 sense_latch
cload_qa qa 0 3f
cload_qb qb 0 3f

.control
save v(vdd) v(rwl0) v(xsense_a.sense) v(xsense_b.sense) v(xcol_a.xcell0.qb) v(xcol_b.xcell0.qb)
* The leakage case runs for 4 us at most, so its ratio is a lower bound when it never trips.
tran 0.5n 4.25u
wrdata read_window.dat v(vdd) v(rwl0) v(xsense_a.sense) v(xsense_b.sense) v(xcol_a.xcell0.qb) v(xcol_b.xcell0.qb)
quit 0
.endc
.end
