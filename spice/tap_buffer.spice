* tap_buffer: two-inverter clock buffer for eight capture flops
.subckt tap_buffer in out vdd vss

* input stage
* about 3 fF on the tap node
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* output stage
* 3:1 for matched edges into 8 flop pins and 40 fF of wire
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=9.0 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
