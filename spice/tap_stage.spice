* tap_stage: two-inverter driver of a tap node, in every segment and the line gate
.subckt tap_stage in out inner vdd vss
XP1 inner in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout of 3 into the second inverter, and the falling tap edge's share of the 25 inner units
XN1 inner in vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half the pfet, as every inverter of the line
XP2 out inner vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ line under 1000 ps at ss with 102 units off and 20 fF on the node
XN2 out inner vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the pfet, as the first inverter

* Both inverters have the same pfet to nfet ratio. A unit on the tap node adds more to the
* rising tap edge than to the falling one, and a unit on the inner node the other way round,
* so the bank's share of inner units sets the balance (spice/gen_fine_bank.py).

* wire between the inverters, estimated for a 10 um route
Cinner inner vss 1f
.ends
