* coarse_cell: turn-around NAND delay element
.subckt coarse_cell fwd_in ctl ret_in fwd_out ret_out vdd vss width=1

* forward NAND, 1 um devices for a fanout of two NAND inputs
XFP1 fwd_out fwd_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFP2 fwd_out ctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN1 fwd_out fwd_in fwd_x vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN2 fwd_x ctl vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control inverter, static, so regular devices
XIP ctl_b ctl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN ctl_b ctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* turn NAND
* width is 2.5 um in cell 0, whose return NAND drives the tap stage, and 1 um elsewhere
XTP1 turn fwd_in vdd vdd sky130_fd_pr__pfet_01v8 w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58} $ as the forward NAND, one return NAND input of load
XTP2 turn ctl_b vdd vdd sky130_fd_pr__pfet_01v8 w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
XTN1 turn fwd_in turn_x vss sky130_fd_pr__nfet_01v8_lvt w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
XTN2 turn_x ctl_b vss vss sky130_fd_pr__nfet_01v8_lvt w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}

* return NAND
XRP1 ret_out turn vdd vdd sky130_fd_pr__pfet_01v8 w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58} $ drives the previous return NAND, or the tap stage at fanout 4
XRP2 ret_out ret_in vdd vdd sky130_fd_pr__pfet_01v8 w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
XRN1 ret_out turn ret_x vss sky130_fd_pr__nfet_01v8_lvt w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
XRN2 ret_x ret_in vss vss sky130_fd_pr__nfet_01v8_lvt w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
.ends
