* tap_stage: two-inverter driver of a tap node, in every segment and the line gate
.subckt tap_stage in out inner vdd vss
XP1 inner in vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout of 3 into the second inverter
XN1 inner in vss vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ half the pfet, as every inverter of the line
XP2 out inner vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ delay_min at ss with 95 units off on the node
XN2 out inner vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half the pfet, for matched edges

* Both stages have the same pfet to nfet ratio, so a quarter of the fine units can sit on
* the inner node and load the falling tap edge through the first stage's pfet, and the
* rising and falling increments stay matched at every corner (doc/notes/fine-unit-choice.md).

* wire between the inverters, estimated for a 10 um route
Cinner inner vss 1f
.ends
