* vdd_switch: the periphery's vdd, cut off in deep sleep

.subckt vdd_switch power_on power_off vdd vdd_sw vss

* nfet fingers with their gates at vddh when on
* A pfet from vdd is no switch at 0.72 V: an lvt one has 34 kOhm um at ss, 0 C, and a 1.8 V
* gate on an nfet gives 3.6 kOhm um. Off, with its gate at 0 and the rail held at vss, an nfet
* leaks about 12 pA/um at ff, 70 C, so the switch is only as wide as read access at ss needs:
* 24 um grows it by about 2% over an unswitched macro (120 um by 0.5%, 48 um by 1%).
* Six fingers of 4 um, shared diffusions.
xswitch vdd_sw power_on vdd vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 as=4.64 ad=3.48 ps=18.3 pd=1.74

* rail discharge in deep sleep
* Left to the periphery's leakage the rail would take tens of us to collapse, and sit wherever
* that leakage meets the switch's. Held at vss, every block behind it is in one known state.
xdischarge vdd_sw power_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends vdd_switch
