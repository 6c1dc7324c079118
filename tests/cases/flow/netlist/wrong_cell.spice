* a netlist without code_driver
.subckt tap_buffer in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends tap_buffer
