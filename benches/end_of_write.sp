* end_of_write: a write of each value over the other with the macro's clock, selects and drivers

.include ../netlist/column.spice
.include ../netlist/qsram_cell.spice
.include ../netlist/wordline_driver.spice
.include ../netlist/write_driver.spice

* The cell's nodes hold a fraction of a femtocoulomb, far below the default chgtol, and the
* bitline pulls a just-written node back for only tens of picoseconds.
.options chgtol=1e-17 reltol=1e-4

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* clock pin, as the macro's benches drive it, with the rest of the control and sleep_control on it
vclk clk_source 0 pwl(0 {vddh} 50n {vddh} 50.2n 0 100n 0 100.2n {vddh} 150n {vddh} 150.2n 0
+ 200n 0 200.2n {vddh} 250n {vddh} 250.2n 0)
rclk clk_source clk 500
cclk clk 0 {load_clock - load_or2b_clock}

* the control's write clock, every cycle a write cycle, with its other 44 phase gates and wire
xwrite_clock clk vddh 0 0 vddh vddh write_clk sky130_fd_sc_hd__or2b_4
cwrite_clk write_clk 0 {load_write_clock - 4*load_nor2_clock}

* decoded enables, settled in the high phase: row 0 takes a 0 in the first cycle, row 1 a 1 in
* the second, and the third cycle writes nothing
ven_row0 en_row0_source 0 pwl(0 {vddh} 20n {vddh} 20.2n 0 120n 0 120.2n {vddh})
ven_row1 en_row1_source 0 pwl(0 {vddh} 120n {vddh} 120.2n 0 220n 0 220.2n {vddh})
ven_w0 en_w0_source 0 pwl(0 {vddh} 20n {vddh} 20.2n 0 120n 0 120.2n {vddh})
ven_w1 en_w1_source 0 pwl(0 {vddh} 120n {vddh} 120.2n 0 220n 0 220.2n {vddh})
ren_row0 en_row0_source en_row0 1k
ren_row1 en_row1_source en_row1 1k
ren_w0 en_w0_source en_w0 1k
ren_w1 en_w1_source en_w1 1k

* the control's clock-phase gates
xphase_row0 write_clk en_row0 0 0 vddh vddh wsel0 sky130_fd_sc_hd__nor2_1
xphase_row1 write_clk en_row1 0 0 vddh vddh wsel1 sky130_fd_sc_hd__nor2_1
xphase_w0 write_clk en_w0 0 0 vddh vddh w0 sky130_fd_sc_hd__nor2_1
xphase_w1 write_clk en_w1 0 0 vddh vddh w1 sky130_fd_sc_hd__nor2_1

* word lines of rows 0 and 1, the other 15 columns as the extracted column loads them
xrow0 wsel0 0 vddh wwl0 rwl0 vddh 0 wordline_driver
xrow1 wsel1 0 vddh wwl1 rwl1 vddh 0 wordline_driver
cload_wwl0 wwl0 0 {15*load_wwl}
cload_wwl1 wwl1 0 {15*load_wwl}
cload_rwl0 rwl0 0 {15*load_rwl}
cload_rwl1 rwl1 0 {15*load_rwl}

* one column with its write driver, read bitline parked as in a write cycle
xwrite w0 w1 vddh bl blb vdd vddh 0 write_driver
xcol wwl0 wwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 rwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl blb rbl 0 vddh vdd vdd 0 column

* row 0 holds 1 and row 1 holds 0, settled; the other rows alternate
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.control
save v(vdd) v(clk) v(wwl0) v(wwl1) v(bl) v(blb)
+ v(xcol.xcell0.q) v(xcol.xcell0.qb) v(xcol.xcell1.q) v(xcol.xcell1.qb)
tran 5p 1u 0 2n
wrdata end_of_write.dat v(vdd) v(clk) v(wwl0) v(wwl1) v(bl) v(blb)
+ v(xcol.xcell0.q) v(xcol.xcell0.qb) v(xcol.xcell1.q) v(xcol.xcell1.qb)
quit 0
.endc
.end
