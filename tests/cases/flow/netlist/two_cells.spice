* code_driver beside another cell, sizes doubled
.subckt other_cell in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=1.0
.ends other_cell
.subckt code_driver in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMK vdd out vss vss sky130_fd_pr__nfet_01v8 w=9.0 l=1.0
.ends code_driver
