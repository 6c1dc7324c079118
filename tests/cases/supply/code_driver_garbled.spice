* code_driver with a stray element
.subckt code_driver in out out_b vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rstray out out_b 1k
.ends code_driver
