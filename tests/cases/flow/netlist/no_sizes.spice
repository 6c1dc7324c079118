* code_driver without device sizes
.subckt code_driver in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8
XMN out in vss vss sky130_fd_pr__nfet_01v8
.ends code_driver
