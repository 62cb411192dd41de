* vdd_switch: the periphery's vdd, cut off in deep sleep

.subckt vdd_switch power_on vdd vdd_sw vss

* nfet fingers with their gates at vddh when on
* A pfet from vdd is no switch at 0.72 V: an lvt one has 34 kOhm um at ss, 0 C, and a 1.8 V
* gate on an nfet gives 3.6 kOhm um. Off, with its gate at 0 and the rail collapsed, an nfet
* leaks about 8 pA/um at ff, 70 C, so the width is the least that keeps read access at ss within
* 5% of an unswitched macro. 24 fingers of 5 um, shared diffusions.
xswitch vdd_sw power_on vdd vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 as=18.85 ad=17.4 ps=20.5 pd=17.0

.ends vdd_switch
