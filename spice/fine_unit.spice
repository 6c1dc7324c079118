* fine_unit: nfet switch to a pmos capacitor and pfet switch to an nmos capacitor
.subckt fine_unit node ctl ctl_b vdd vss
* Neighbouring units are drawn mirrored so that two switches share each node-side
* diffusion, and ad and pd on the node side are half of a lone drain.
XSN node ctl cap_p vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.077 as=0.1595 pd=0.83 ps=1.68 $ passes the lower swing, its drain is most of the unit's off load
XCP vdd cap_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.15 l=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ inverted below vdd less its threshold, about 2 ps on a rising edge at ss
XSP node ctl_b cap_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.28 ps=2.58 $ 1 um, because at 0.42 um the falling step stayed near 1.0 ps at ss
XCN vss cap_n vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ inverted above its threshold, matches the falling step to the rising one
.ends
