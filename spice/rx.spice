* rx: two-inverter CMOS clock receiver
.subckt rx in out vdd vss

* input stage
* about 6 fF seen by the 50 ohm source
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* ref net driver
* about 50 fF of ref net, edges near 40 ps at tt
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=14.0 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
.ends
