* strobe_delay: replica read-stack delay from rd_start to the sense strobe, 3-bit trim

.subckt strobe_delay start trim0 trim1 trim2 ibias strobe vdd vddh vss

* replica read word line
* The read half of wordline_driver with its isolate device held on, so the replica stacks turn
* on as a selected row's cells do, and rd_start drives one gate pair rather than every stack.
xrsel_p start_n start vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrsel_n start_n start start_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.244 ad=0.122 ps=2.26 pd=1.13
xrsel_on start_s vddh vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.122 ad=0.244 ps=1.13 pd=2.26
xrwl_p rwl_replica start_n vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrwl_n rwl_replica start_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ramp precharge, on while start is low
* An nfet gated at vddh passes a full vdd, and its small gate costs far less vddh energy a read than
* an lvt pfet wide enough for eight stacks' load. It restores the largest code's load well within
* the high phase at fs, 0 C.
xpre vdd start_n ramp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* replica read stacks
* Each is the cell's read buffer, driven as a selected stored 0 is. They are separate instances
* because each draws its own threshold mismatch, so the ramp current spreads about a third as
* much as one cell's, and a single wide pair would sit in another model bin than the cell's.
* More stacks would cut the spread further, but the ramp load and its energy grow with them.
xrd_wl0 ramp rwl_replica rd_mid0 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.487 ad=0.235 ps=3.94 pd=1.96
xrd_q0 rd_mid0 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.235 ad=0.487 ps=1.96 pd=3.94
xrd_wl1 ramp rwl_replica rd_mid1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.487 ad=0.235 ps=3.94 pd=1.96
xrd_q1 rd_mid1 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.235 ad=0.487 ps=1.96 pd=3.94
xrd_wl2 ramp rwl_replica rd_mid2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.487 ad=0.235 ps=3.94 pd=1.96
xrd_q2 rd_mid2 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.235 ad=0.487 ps=1.96 pd=3.94
xrd_wl3 ramp rwl_replica rd_mid3 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.487 ad=0.235 ps=3.94 pd=1.96
xrd_q3 rd_mid3 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.235 ad=0.487 ps=1.96 pd=3.94
xrd_wl4 ramp rwl_replica rd_mid4 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.487 ad=0.235 ps=3.94 pd=1.96
xrd_q4 rd_mid4 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.235 ad=0.487 ps=1.96 pd=3.94
xrd_wl5 ramp rwl_replica rd_mid5 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.487 ad=0.235 ps=3.94 pd=1.96
xrd_q5 rd_mid5 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.235 ad=0.487 ps=1.96 pd=3.94
xrd_wl6 ramp rwl_replica rd_mid6 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.487 ad=0.235 ps=3.94 pd=1.96
xrd_q6 rd_mid6 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.235 ad=0.487 ps=1.96 pd=3.94
xrd_wl7 ramp rwl_replica rd_mid7 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.487 ad=0.235 ps=3.94 pd=1.96
xrd_q7 rd_mid7 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.235 ad=0.487 ps=1.96 pd=3.94

* ramp load, trim code in binary, eight unit capacitors a unit
* Copies of one unit scale exactly at every capacitor corner, where a larger plate would not. A
* unit, about 7 fF a stack, adds about a third of a read-0 time at tt. The fixed four units put
* code 3 past the slow tail of 256 read stacks under mismatch, with the latch's setup after it, at ss.
xbase0 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase4 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase5 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase6 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase7 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase8 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase9 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase10 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase11 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase12 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase13 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase14 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase15 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase16 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase17 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase18 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase19 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase20 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase21 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase22 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase23 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase24 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase25 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase26 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase27 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase28 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase29 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase30 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xbase31 ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xsw0 ramp trim0 cap0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xunit0_0 cap0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit0_1 cap0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit0_2 cap0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit0_3 cap0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit0_4 cap0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit0_5 cap0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit0_6 cap0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit0_7 cap0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xsw1 ramp trim1 cap1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xunit1_0 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_1 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_2 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_3 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_4 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_5 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_6 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_7 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_8 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_9 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_10 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_11 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_12 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_13 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_14 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit1_15 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xsw2 ramp trim2 cap2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xunit2_0 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_1 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_2 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_3 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_4 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_5 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_6 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_7 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_8 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_9 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_10 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_11 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_12 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_13 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_14 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_15 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_16 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_17 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_18 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_19 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_20 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_21 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_22 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_23 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_24 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_25 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_26 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_27 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_28 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_29 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_30 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xunit2_31 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5

* bias, ibias sunk through the diode
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42

* detector supply, on only while start is high
* The nfet, gated at vddh, passes a full vdd and cuts the detector off in standby, so the detector
* pfet can be short and fast without leaking.
xdsup vdd start dsup vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ramp detector, pull-down starved to twice ibias
* Two pfets, each the sense stage's own, against two copies of the bias diode, so the trip sits at
* the same ramp level with less threshold spread than the stacks' own.
xdet_p0 det ramp dsup vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdet_p1 det ramp dsup vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdet_n0 det ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdet_n1 det ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42

* detector reset while start is low
* ibias stops in standby and its line takes hundreds of ns to return, so det is not left to the
* mirror. The reset holds it at vss between reads, with no drain voltage across it in standby.
* Both inverter devices are off at vddh in turn, so both are long.
xstart_b_p start_b start vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xstart_b_n start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdet_rst det start_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* detector to vddh
xdetb_p det_b det vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdetb_n det_b det vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* det creeps up with the ramp, so the level at which in_n1 flips the pair sets part of the delay.
* It is twice as wide as in_n2, to flip earlier and with less threshold spread.
xin_n1 high_b det vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin_n2 high det_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlim_p1 lim_b det vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload_p1 high_b high lim_b vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlim_p2 lim det_b vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Off in standby with the full vddh across it, so longer than minimum.
xload_p2 high high_b lim vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42
* A minimum-length pfet_01v8 leaks about 20 nA/um at ff, 70 C with vddh across it. The up pfet
* keeps its short length, because a longer one switches only when high_b is lower and costs 0.3 ns
* at ss. A long pfet above it, off while start is low, takes the standby voltage instead.
xup_top up_top start_b vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xup_p up high_b up_top vddh sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xup_n up high_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* strobe driver, both devices gated at vddh
* An nfet pull-up from vddh drives the 16 latches fast at 0.72 V and leaks nothing in standby.
xout_up vdd up strobe vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xout_dn strobe high_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends strobe_delay
