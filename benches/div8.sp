* div8 bench: TSPC divider and strobe timing

.param fref_mhz=800
.param tref={1u/fref_mhz}
.param start_state=0
.option method=trap trtol=1 reltol=1e-4

Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vss vss 0 0

* reference clock
Vclk csrc 0 PULSE(0 {vdd} 0.2n 50p 50p {tref/2-50p} {tref})
Rclk csrc cgen 50
XCI1 cgen cmid vdd vss inverter wp=1 wn=0.5
XCI2 cmid ref vdd vss inverter wp=4 wn=2

* The zero-volt source meters the clk pin charge for its input capacitance.
Vimc ref clk_pin 0
XDUT clk_pin clk_div launch sample vdd_div vss div8

* next stages
* clk_div goes to the controller through a bridge, launch to step flop A, and
* sample to the and2 in front of the gate copy with gate_run high.
XCOUT clk_div vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XFLOPA ref launch vdd flop_a vdd vss step_flop
XRUN sample vdd vss vss vdd vdd copy_run sky130_fd_sc_hd__and2_1
XCRUN copy_run vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCA flop_a vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

.subckt inverter in out vdd vss wp=1 wn=0.5
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends inverter

* power-up state
* start_state=1 starts every stage at one with launch and sample asserted,
* start_state=0 the opposite.
.ic v(xdut.q1)={start_state*vdd} v(xdut.q2)={start_state*vdd} v(xdut.q3)={start_state*vdd}
.ic v(xdut.q1_b)={(1-start_state)*vdd} v(xdut.q2_b)={(1-start_state)*vdd} v(xdut.q3_b)={(1-start_state)*vdd}
.ic v(xdut.launch_q)={start_state*vdd} v(xdut.sample_q)={start_state*vdd}

.control
set wr_singlescale
set wr_vecnames
tran 2p 80n 0 5p
wrdata div8_state0.txt v(ref) v(clk_div) v(launch) v(sample) v(flop_a) i(Vimc) i(Vdiv)
alterparam start_state=1
reset
tran 2p 80n 0 5p
wrdata div8_state1.txt v(ref) v(clk_div) v(launch) v(sample) v(flop_a) i(Vimc) i(Vdiv)
shell python3 $ROOT/benches/run_cost.py --probe
.endc
.end
