* fine_unit: switched MOS capacitor on a tap node
.subckt fine_unit node ctl ctl_b vdd vss
* ctl_b is wired to every unit for a complementary unit and is not used by this one
* (doc/notes/fine-unit-choice.md)

* switch on the node side keeps the off-state load to one small drain
XSN node ctl mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pmos capacitor to vdd, inverted over the whole lower half of the swing
XCP vdd mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends
