* tap_stage: two-inverter driver of a tap node, in every segment and the line gate
.subckt tap_stage in out vdd vss
XP1 drive in vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout of 4 from a 2 um NAND
XN1 drive in vss vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ half the pfet, as every inverter of the line
XP2 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ least ss delay into a banked tap node (doc/line.md)
XN2 out drive vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ half the pfet, for matched edges

* wire between the inverters, estimated for a 10 um route
Cdrive drive vss 1f
.ends
