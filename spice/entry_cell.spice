* entry_cell: first element of a segment, the one whose inputs sit on the tap node
.subckt entry_cell fwd_in ctl ret_in fwd_out ret_out vdd vss

* forward NAND
XFP1 fwd_out fwd_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 1.6 um, so element 0 drives cell 1's wider turn NAND within 10% of the mean step
XFP2 fwd_out ctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ as XFP1
XFN1 fwd_out fwd_in fwd_x vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ pfet to nfet 1:1 as in the turn NAND, so the tap-node slope moves both edges alike at every coarse code
XFN2 fwd_x ctl vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ as XFN1

* control inverter, static, so regular devices
XIP ctl_b ctl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, it only holds ctl_b
XIN ctl_b ctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the pfet

* turn NAND, the whole coarse-0 path with the return NAND
XTP1 turn fwd_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 0.3 um over the nfets sets the segment's fall less rise near -3 ps at coarse 0
XTP2 turn ctl_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the nfets, off while the cell turns
XTN1 turn fwd_in turn_x vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 um for the least delay at ss, about 36 ps rising
XTN2 turn_x ctl_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XTN1

* return NAND, into the tap stage at a fanout of three
XRP1 ret_out turn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 um into the 7.5 um of the tap stage's first inverter
XRP2 ret_out ret_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 $ 0.15 um over the rest moves fall less rise at coarse 1 and up by about +3 ps, to near -2 ps
XRN1 ret_out turn ret_x vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XRP1, series pair
XRN2 ret_x ret_in vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XRN1
.ends
