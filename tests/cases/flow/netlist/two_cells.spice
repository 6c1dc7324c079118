* code_driver beside another cell, sizes doubled
.subckt other_cell in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=1.0
.ends other_cell
.subckt code_driver in out out_b vdd vss
XMPB out_b in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB out_b in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMP out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN out out_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=6.18 ps=6.18
XMK vdd out vss vss sky130_fd_pr__nfet_01v8 w=9.0 l=1.0
.ends code_driver
