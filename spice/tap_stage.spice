* tap_stage: two-inverter driver of a tap node, in every segment and the line gate
.subckt tap_stage in out vdd vss
XP1 drive in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout of 3 into the second inverter
XN1 drive in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet, as every inverter of the line
XP2 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ delay_min at ss with the fine bank off
XN2 out drive vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ half the pfet, for matched edges

* wire between the inverters, estimated for a 10 um route
Cdrive drive vss 1f
.ends
