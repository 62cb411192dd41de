* sleep_control: deep-sleep switch drive, word-line and bitline isolation, pre and park hold

.subckt sleep_control sleep clk pre_in park_in power_on power_off isolate_b pre park vddh vss

* Always on, from vddh. Nothing here switches in a read but the pre and park gates, so every other
* device is 0.5 um long and leaks a few pA with vddh across it at ff, 70 C.

* switch drive
* power_off goes to vddh in deep sleep, on the vddh pfet switches' gates and the dout clamps;
* power_on is its inverse, on the vdd nfet switches' gates. Both drivers are weak on purpose, so
* that the switches turn on over some 20 ns and the switched rails charge without a surge.
xsleep_p sleep_b sleep vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.244 ad=0.244 ps=2.26 pd=2.26
xsleep_n sleep_b sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xoff_p power_off sleep_b vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xoff_n power_off sleep_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xon_p power_on power_off vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xon_n power_on power_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* isolation latch
* Set by sleep, and cleared only by the first rising clk edge after sleep falls, because the control
* wakes with its registers in any state and must take one command before its outputs are trusted.
* The low-phase selects fall within a gate of that edge, well before the latch and its buffers let
* isolate_b rise, so no word line glitches as it does.
xclk_p clk_b clk vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.244 ad=0.244 ps=2.26 pd=2.26
xclk_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
* release = clk & !sleep, a nor of clk_b and sleep
xrel_p1 rel_p clk_b vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.244 ad=0.122 ps=2.26 pd=1.13
xrel_p2 release sleep rel_p vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.122 ad=0.244 ps=1.13 pd=2.26
xrel_n1 release clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrel_n2 release sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
* held = nor(release, awake)
xheld_p1 held_p release vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.244 ad=0.122 ps=2.26 pd=1.13
xheld_p2 held awake held_p vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.122 ad=0.244 ps=1.13 pd=2.26
xheld_n1 held release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xheld_n2 held awake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
* awake = nor(sleep, held), so sleep wins over a clock edge
xawake_p1 awake_p sleep vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.244 ad=0.122 ps=2.26 pd=1.13
xawake_p2 awake held awake_p vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.122 ad=0.244 ps=1.13 pd=2.26
xawake_n1 awake sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xawake_n2 awake held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

* isolation buffers
* isolate_b holds 32 word-line nands, 32 bitline-select nands and 32 series nfets, about 0.3 pF.
xiso_p isolate awake vddh vddh sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xiso_n isolate awake vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xisob_p isolate_b isolate vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xisob_n isolate_b isolate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pre, off while isolated
* In the read path: pre must fall before the read word line rises, so these devices are short but
* for the pfets that sit off under vddh in standby.
xpre_nand_p1 pre_nand pre_in vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.244 ad=0.244 ps=2.26 pd=2.26
xpre_nand_p2 pre_nand isolate_b vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpre_nand_n1 pre_nand pre_in pre_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.145 ps=2.58 pd=1.29
xpre_nand_n2 pre_s isolate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.145 ad=0.29 ps=1.29 pd=2.58
* 16 precharge gates and the wire across the array
xpre_p pre pre_nand vddh vddh sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpre_n pre pre_nand vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* park, on while isolated
xpark_nor_p1 park_nor_p park_in vddh vddh sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 as=0.487 ad=0.244 ps=3.94 pd=1.96
xpark_nor_p2 park_nor isolate park_nor_p vddh sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 as=0.244 ad=0.487 ps=1.96 pd=3.94
xpark_nor_n1 park_nor park_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpark_nor_n2 park_nor isolate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42
* 16 park gates and the wire across the array
xpark_p park park_nor vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpark_n park park_nor vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends sleep_control
