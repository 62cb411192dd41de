* vddh_switch: one group of pfet fingers cutting a vddh rail off in deep sleep

.subckt vddh_switch power_off vddh vddh_sw vss

* 0.3 um long, where a pfet_01v8 off under vddh leaks 0.27 pA/um at ff, 70 C against 22 nA/um
* at minimum length. The rails it feeds switch at vddh, where 6.5 kOhm um is enough, so the level
* above places as many groups as a rail's current needs. 10 fingers of 5 um, shared diffusions.
xswitch vddh_sw power_off vddh vddh sky130_fd_pr__pfet_01v8 w=50 l=0.3 nf=10 as=7.975 ad=7.25 ps=9.6 pd=8.7

* rail discharge in deep sleep, long because it sits off under vddh while awake
* The control's rail alone holds some pF and leaks nA, so it would stay up for milliseconds.
xdischarge vddh_sw power_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends vddh_switch
