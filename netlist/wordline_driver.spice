* wordline_driver: one row's write and read word-line drivers, both swinging to vddh

.subckt wordline_driver wsel rsel wwl rwl vddh vss

* write word line
* Boosted to vddh on purpose: the access nfets then pass a full low and write at 0.72 V.
xwsel_p wsel_n wsel vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
* Every device that is off in standby has vddh across it, and a minimum-length pfet_01v8 then
* leaks about 20 nA/um at ff, 70 C. Those devices are drawn longer, at little cost in speed.
xwsel_n wsel_n wsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.122 ad=0.122 ps=1.42 pd=1.42
* 16 access gates and wire, about 25 fF, risen in well under 1 ns
xwwl_p wwl wsel_n vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xwwl_n wwl wsel_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* read word line
* Also at vddh, so the top device of every read stack is driven hard and the read-0 is fast.
xrsel_p rsel_n rsel vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrsel_n rsel_n rsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrwl_p rwl rsel_n vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrwl_n rwl rsel_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends wordline_driver
