* fine_unit: transmission gate onto a pmos capacitor
.subckt fine_unit node ctl ctl_b vdd vss

* full-swing switch, so the capacitor follows both edges of the node
XSN node ctl mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ node-side drain shared with the next unit
XSP node ctl_b mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ as the nfet

* pmos capacitor, inverted over most of the swing
XC vdd mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 $ least width, length for about 1.46 coarse steps of fine range at ss
.ends
