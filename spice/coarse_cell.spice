* coarse_cell: turn-around NAND delay element
.subckt coarse_cell fwd_in ctl ret_in fwd_out ret_out vdd vss turn_w=1 turn_pw=1 ret_w=1

* forward NAND
XFP1 fwd_out fwd_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of two NAND inputs, the next forward and turn NANDs
XFP2 fwd_out ctl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XFP1, the control input
XFN1 fwd_out fwd_in fwd_x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pfet, lvt for the delay path
XFN2 fwd_x ctl vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XFN1

* control inverter, static, so regular devices
XIP ctl_b ctl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, it only holds ctl_b
XIN ctl_b ctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the pfet

* turn NAND
* turn_w and ret_w are 1 um from cell 3 on. Cells 1 and 2 taper up towards the 2.5 um return
* input of entry_cell, so that no element step is more than 10% off the mean (spice/segment.spice).
XTP1 turn fwd_in vdd vdd sky130_fd_pr__pfet_01v8 w={turn_pw} l=0.15 ad={0.29*turn_pw} as={0.29*turn_pw} pd={2*turn_pw+0.58} ps={2*turn_pw+0.58} $ one return NAND input of load
XTP2 turn ctl_b vdd vdd sky130_fd_pr__pfet_01v8 w={turn_w} l=0.15 ad={0.29*turn_w} as={0.29*turn_w} pd={2*turn_w+0.58} ps={2*turn_w+0.58} $ as the turn NAND
XTN1 turn fwd_in turn_x vss sky130_fd_pr__nfet_01v8_lvt w={turn_w} l=0.15 ad={0.29*turn_w} as={0.29*turn_w} pd={2*turn_w+0.58} ps={2*turn_w+0.58} $ as the pfets, series pair in the coarse path
XTN2 turn_x ctl_b vss vss sky130_fd_pr__nfet_01v8_lvt w={turn_w} l=0.15 ad={0.29*turn_w} as={0.29*turn_w} pd={2*turn_w+0.58} ps={2*turn_w+0.58} $ as XTN1

* return NAND
XRP1 ret_out turn vdd vdd sky130_fd_pr__pfet_01v8 w={ret_w} l=0.15 ad={0.29*ret_w} as={0.29*ret_w} pd={2*ret_w+0.58} ps={2*ret_w+0.58} $ drives the previous return NAND's ret_in
XRP2 ret_out ret_in vdd vdd sky130_fd_pr__pfet_01v8 w={ret_w} l=0.15 ad={0.29*ret_w} as={0.29*ret_w} pd={2*ret_w+0.58} ps={2*ret_w+0.58} $ as XRP1
XRN1 ret_out turn ret_x vss sky130_fd_pr__nfet_01v8_lvt w={ret_w} l=0.15 ad={0.29*ret_w} as={0.29*ret_w} pd={2*ret_w+0.58} ps={2*ret_w+0.58} $ as the pfets
XRN2 ret_x ret_in vss vss sky130_fd_pr__nfet_01v8_lvt w={ret_w} l=0.15 ad={0.29*ret_w} as={0.29*ret_w} pd={2*ret_w+0.58} ps={2*ret_w+0.58} $ as XRN1
.ends
