* fine_unit: MOS capacitor pair on a tap node, channels on the code wires
.subckt fine_unit node ctl ctl_b vdd vss

* nmos capacitor, inverted above its threshold when ctl_b is low
XN ctl_b node ctl_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos capacitor, inverted below vdd less its threshold when ctl is high
XP ctl node ctl vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
