* read_window: read-0 time against bitline leakage, and the trimmed strobe latching both values

.include ../netlist/column.spice
.include ../netlist/qsram_cell.spice
.include ../netlist/wordline_driver.spice
.include ../netlist/write_driver.spice
.include ../netlist/sense_latch.spice
.include ../netlist/strobe_delay.spice
.include ../netlist/level_shifter.spice

* The sense and latch nodes hold a few fC, below the default chgtol of 10 fC, so without the
* lower value the step control strides over their edges and the margins move with the step.
* Device bypass, as in the macro benches, saves about a sixth of the run and moved no margin by
* more than 3 ps at ss.
.options klu method=gear chgtol=1e-16 bypass=1

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* stimulus, 100 ns cycles
* Rows 1 to 15 hold 1 in both columns, then row 0 is set up. Each trim code then takes a write of
* row 0, the other way from the value it held, and a read in the next cycle. The columns hold
* opposite values in row 0, so each code reads a 0 among 1s and a 1, and both latches flip at
* every read. Before the last code, rows 1 to 15 of column b are written to 0, and that read is
* held for 1 us as the leakage case.
* Codes 3 to 7 are read. The trim search keeps the centre of the longest run of passing codes at
* 27 C and 0.8 V, rounded down. A code there fails only by strobing ahead of a read-0, because
* the code-7 strobe comes well before the next clock edge and the leakage trip, and the delay
* grows with the code. The passing run therefore ends at 7, and its centre is 3 or more.

vall wall_source 0 pwl(0 0 50n 0 50.2n {vddh} 99.8n {vddh} 100n 0 1050n 0 1050.2n {vddh} 1099.8n
+ {vddh} 1100n 0)
vrow0 w0_source 0 pwl(0 0 150n 0 150.2n {vddh} 199.8n {vddh} 200n 0 250n 0 250.2n {vddh} 299.8n
+ {vddh} 300n 0 450n 0 450.2n {vddh} 499.8n {vddh} 500n 0 650n 0 650.2n {vddh} 699.8n {vddh} 700n 0
+ 850n 0 850.2n {vddh} 899.8n {vddh} 900n 0 1150n 0 1150.2n {vddh} 1199.8n {vddh} 1200n 0)
vread rsel_source 0 pwl(0 0 350n 0 350.2n {vddh} 399.8n {vddh} 400n 0 550n 0 550.2n {vddh} 599.8n
+ {vddh} 600n 0 750n 0 750.2n {vddh} 799.8n {vddh} 800n 0 950n 0 950.2n {vddh} 999.8n {vddh} 1000n 0
+ 1250n 0 1250.2n {vddh})
vpre pre_source 0 pwl(0 0 300n 0 300.2n {vddh} 349.8n {vddh} 350n 0 500n 0 500.2n {vddh} 549.8n
+ {vddh} 550n 0 700n 0 700.2n {vddh} 749.8n {vddh} 750n 0 900n 0 900.2n {vddh} 949.8n {vddh} 950n 0
+ 1200n 0 1200.2n {vddh} 1249.8n {vddh} 1250n 0)
vpark park_source 0 pwl(0 {vddh} 299.8n {vddh} 300n 0 400n 0 400.2n {vddh} 499.8n {vddh} 500n 0 600n
+ 0 600.2n {vddh} 699.8n {vddh} 700n 0 800n 0 800.2n {vddh} 899.8n {vddh} 900n 0 1000n 0 1000.2n
+ {vddh} 1199.8n {vddh} 1200n 0)
va0 a0_source 0 pwl(0 0 250n 0 250.2n {vddh} 299.8n {vddh} 300n 0 650n 0 650.2n {vddh} 699.8n {vddh}
+ 700n 0 1150n 0 1150.2n {vddh} 1199.8n {vddh} 1200n 0)
va1 a1_source 0 pwl(0 0 50n 0 50.2n {vddh} 99.8n {vddh} 100n 0 150n 0 150.2n {vddh} 199.8n {vddh}
+ 200n 0 450n 0 450.2n {vddh} 499.8n {vddh} 500n 0 850n 0 850.2n {vddh} 899.8n {vddh} 900n 0 1050n 0
+ 1050.2n {vddh} 1099.8n {vddh} 1100n 0)
vb0 b0_source 0 pwl(0 0 150n 0 150.2n {vddh} 199.8n {vddh} 200n 0 450n 0 450.2n {vddh} 499.8n {vddh}
+ 500n 0 850n 0 850.2n {vddh} 899.8n {vddh} 900n 0 1050n 0 1050.2n {vddh} 1099.8n {vddh} 1100n 0)
vb1 b1_source 0 pwl(0 0 50n 0 50.2n {vddh} 99.8n {vddh} 100n 0 250n 0 250.2n {vddh} 299.8n {vddh}
+ 300n 0 650n 0 650.2n {vddh} 699.8n {vddh} 700n 0 1150n 0 1150.2n {vddh} 1199.8n {vddh} 1200n 0)
vtrim0 trim0_source 0 pwl(0 {vddh} 400n {vddh} 400.2n 0 600n 0 600.2n {vddh} 800n {vddh} 800.2n 0
+ 1000n 0 1000.2n {vddh})
vtrim1 trim1_source 0 pwl(0 {vddh} 400n {vddh} 400.2n 0 800n 0 800.2n {vddh})
vtrim2 trim2_source 0 pwl(0 0 400n 0 400.2n {vddh})

* every source through 1k, 0.2 ns edges
rall wall_source wsel_all 1k
rrow0 w0_source wsel0 1k
rread rsel_source rsel0 1k
rpre pre_source pre 1k
rpark park_source park 1k
ra0 a0_source a0 1k
ra1 a1_source a1 1k
rb0 b0_source b0 1k
rb1 b1_source b1 1k
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rstart rsel_source start 1k

* word lines shared by both columns, loaded with the other 14 columns as extracted
xrow0 wsel0 rsel0 vddh wwl0 rwl0 vddh 0 wordline_driver
xrow1 wsel_all 0 vddh wwl1 rwl1 vddh 0 wordline_driver
xrow2 wsel_all 0 vddh wwl2 rwl2 vddh 0 wordline_driver
xrow3 wsel_all 0 vddh wwl3 rwl3 vddh 0 wordline_driver
xrow4 wsel_all 0 vddh wwl4 rwl4 vddh 0 wordline_driver
xrow5 wsel_all 0 vddh wwl5 rwl5 vddh 0 wordline_driver
xrow6 wsel_all 0 vddh wwl6 rwl6 vddh 0 wordline_driver
xrow7 wsel_all 0 vddh wwl7 rwl7 vddh 0 wordline_driver
xrow8 wsel_all 0 vddh wwl8 rwl8 vddh 0 wordline_driver
xrow9 wsel_all 0 vddh wwl9 rwl9 vddh 0 wordline_driver
xrow10 wsel_all 0 vddh wwl10 rwl10 vddh 0 wordline_driver
xrow11 wsel_all 0 vddh wwl11 rwl11 vddh 0 wordline_driver
xrow12 wsel_all 0 vddh wwl12 rwl12 vddh 0 wordline_driver
xrow13 wsel_all 0 vddh wwl13 rwl13 vddh 0 wordline_driver
xrow14 wsel_all 0 vddh wwl14 rwl14 vddh 0 wordline_driver
xrow15 wsel_all 0 vddh wwl15 rwl15 vddh 0 wordline_driver
cload_wwl0 wwl0 0 {14*load_wwl}
cload_rwl0 rwl0 0 {14*load_rwl}
cload_wwl1 wwl1 0 {14*load_wwl}
cload_rwl1 rwl1 0 {14*load_rwl}
cload_wwl2 wwl2 0 {14*load_wwl}
cload_rwl2 rwl2 0 {14*load_rwl}
cload_wwl3 wwl3 0 {14*load_wwl}
cload_rwl3 rwl3 0 {14*load_rwl}
cload_wwl4 wwl4 0 {14*load_wwl}
cload_rwl4 rwl4 0 {14*load_rwl}
cload_wwl5 wwl5 0 {14*load_wwl}
cload_rwl5 rwl5 0 {14*load_rwl}
cload_wwl6 wwl6 0 {14*load_wwl}
cload_rwl6 rwl6 0 {14*load_rwl}
cload_wwl7 wwl7 0 {14*load_wwl}
cload_rwl7 rwl7 0 {14*load_rwl}
cload_wwl8 wwl8 0 {14*load_wwl}
cload_rwl8 rwl8 0 {14*load_rwl}
cload_wwl9 wwl9 0 {14*load_wwl}
cload_rwl9 rwl9 0 {14*load_rwl}
cload_wwl10 wwl10 0 {14*load_wwl}
cload_rwl10 rwl10 0 {14*load_rwl}
cload_wwl11 wwl11 0 {14*load_wwl}
cload_rwl11 rwl11 0 {14*load_rwl}
cload_wwl12 wwl12 0 {14*load_wwl}
cload_rwl12 rwl12 0 {14*load_rwl}
cload_wwl13 wwl13 0 {14*load_wwl}
cload_rwl13 rwl13 0 {14*load_rwl}
cload_wwl14 wwl14 0 {14*load_wwl}
cload_rwl14 rwl14 0 {14*load_rwl}
cload_wwl15 wwl15 0 {14*load_wwl}
cload_rwl15 rwl15 0 {14*load_rwl}

* columns
xwrite_a a0 a1 vddh bla blba vdd vddh 0 write_driver
xwrite_b b0 b1 vddh blb blbb vdd vddh 0 write_driver
xcol_a wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ bla blba rbla pre park vdd vdd 0 column
xcol_b wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ blb blbb rblb pre park vdd vdd 0 column
cload_pre pre 0 {14*load_pre}
cload_park park 0 {14*load_park}

* strobe delay line, its bias line as in the macro benches
* rd_start and the strobe run the array's width, and the strobe also drives the 14 latches left out.
xdelay start trim0 trim1 trim2 ibias strobe vdd vddh 0 strobe_delay
ibias vddh ibias 0.5u
cbias_line ibias 0 200f
cwire_start start 0 {load_array_wire}
cload_strobe strobe 0 {14*load_strobe_latch + load_array_wire}

* sense latches and level shifters
xsense_a rbla strobe data_a vdd 0 sense_latch
xsense_b rblb strobe data_b vdd 0 sense_latch
xshift_a data_a dout_a 0 vdd vddh 0 level_shifter
xshift_b data_b dout_b 0 vdd vddh 0 level_shifter
cload_dout_a dout_a 0 10f
cload_dout_b dout_b 0 10f

.control
save v(vdd) v(rwl0) v(strobe) v(xsense_a.sense) v(xsense_b.sense) v(data_a) v(data_b)
+ v(xcol_a.xcell0.q) v(xcol_a.xcell0.qb) v(xcol_b.xcell0.q) v(xcol_b.xcell0.qb)
+ v(xcol_a.xcell15.q) v(xcol_a.xcell15.qb) v(xcol_b.xcell15.q) v(xcol_b.xcell15.qb)
* The leakage case runs for 1 us at most, so its ratio is a lower bound when it never trips.
tran 8n 2252n 0 8n
wrdata read_window.dat v(vdd) v(rwl0) v(strobe) v(xsense_a.sense) v(xsense_b.sense) v(data_a) v(data_b)
+ v(xcol_a.xcell0.q) v(xcol_a.xcell0.qb) v(xcol_b.xcell0.q) v(xcol_b.xcell0.qb)
+ v(xcol_a.xcell15.q) v(xcol_a.xcell15.qb) v(xcol_b.xcell15.q) v(xcol_b.xcell15.qb)
quit 0
.endc
.end
