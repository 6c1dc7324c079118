* two inverters in a buffer, one kit-style cell beside it
.subckt inverter in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends
.subckt buffer in out vdd vss
X1 in mid vdd vss inverter
X2 mid out vdd vss inverter
XC out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
.subckt kit_style A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sized in out vdd vss wp=0.84 wn=0.42
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
XN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
.ends
.subckt sized_pair in out vdd vss
X1 in mid vdd vss sized
X2 mid out vdd vss sized wp=1.68 wn=0.84
.ends
