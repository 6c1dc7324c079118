* code_driver: logic output to line control input, true and complement
.subckt code_driver in out out_b vdd vss

* inv_1 sizes, enough for six fine_unit or four coarse_cell ctl inputs
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* complement for the fine units' nmos capacitors
XMPB out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends
