* wordline_driver: one row's write and read word-line drivers, both swinging to vddh

.subckt wordline_driver wsel rsel isolate_b wwl rwl vddh vss

* write word line
* The select stage is a nand with isolate_b, so that the row stays low in deep sleep and on waking
* whatever the unpowered control drives on wsel. A floating wsel meets only an off stack there.
* Every device that is off in standby has vddh across it, and a minimum-length pfet_01v8 then
* leaks about 20 nA/um at ff, 70 C. Those devices are drawn longer, at little cost in speed.
xwsel_p wsel_n wsel vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
* only holds wsel_n up while isolated, so narrow and long
xwiso_p wsel_n isolate_b vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
* series pair twice the width of the old single nfet, for the same pull on wsel_n
xwsel_n wsel_n wsel wsel_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.244 ad=0.122 ps=2.26 pd=1.13
xwiso_n wsel_s isolate_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.122 ad=0.244 ps=1.13 pd=2.26
* 16 access gates and wire, about 25 fF, risen in well under 1 ns
xwwl_p wwl wsel_n vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xwwl_n wwl wsel_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* read word line
* Also at vddh, so the top device of every read stack is driven hard and the read-0 is fast.
xrsel_p rsel_n rsel vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xriso_p rsel_n isolate_b vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrsel_n rsel_n rsel rsel_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.244 ad=0.122 ps=2.26 pd=1.13
xriso_n rsel_s isolate_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.122 ad=0.244 ps=1.13 pd=2.26
xrwl_p rwl rsel_n vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrwl_n rwl rsel_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends wordline_driver
