* a device without its width
.subckt broken in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15
.ends
