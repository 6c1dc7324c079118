* code_driver: controller output to line control, true and complement
.subckt code_driver in out out_b vdd vss

* complement, one inverter input on the controller's output pin
XMPB out_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six 0.42 um switch pfet gates, the second stage and 10 fF of wire
XMNB out_b in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ about half the pfet's strength ratio, so the edges match at tt

* true control, from the second stage so that nothing inverts between the controller and the core
XMP out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six 0.42 um switch nfet gates or four coarse ctl inputs, and 10 fF of wire
XMN out out_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as the first stage
.ends
