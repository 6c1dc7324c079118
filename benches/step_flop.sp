* step_flop bench: flops A and B as in a trial, with an asynchronous reset

Vsupply vdd 0 {vdd}

* reference clock, 800 MHz, 50 ohm source with 50 ps edges
Vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 575p 1.25n)
Rclk clk_src clk 50

* launch strobe, retimed on falling edges
* The second strobe is held for five cycles so that the reset below lands while both flops hold a one.
Vlaunch launch_src 0 pwl(0 0 2.4n 0 2.48n {vdd} 3.65n {vdd} 3.73n 0 7.4n 0 7.48n {vdd} 12.4n {vdd} 12.48n 0)
Rlaunch launch_src launch_sense 50
Vlaunch_sense launch_sense launch 0

* reset from the controller, asserted again while clk is high
Vreset reset_src 0 pwl(0 0 1.0n 0 1.1n {vdd} 9.7n {vdd} 9.78n 0 10.9n 0 10.98n {vdd})
Rreset reset_src reset_n 50

* The zero-volt source meters the clock charge of flop A alone.
Vclk_sense clk clk_a 0
XflopA clk_a launch reset_n qa vdd 0 step_flop
XflopB clk qa reset_n qb vdd 0 step_flop

* next stages
* B drives a dummy flop input so that qa and qb carry the same load.
Xgate 0 qa 0 vdd out_gate vdd 0 line_gate
Xcopy 0 qb 0 vdd out_copy vdd 0 line_gate
Xdummy clk qb reset_n q_dummy vdd 0 step_flop

* estimated wire, 5 fF each
XCwire_a qa 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XCwire_b qb 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43

.option method=trap
.control
tran 2p 14n
let vnom = v(vdd)[0]
let vmid = vnom/2
let vlow = 0.2*vnom
let vhigh = 0.8*vnom
set vmid = "$&vmid"
set vlow = "$&vlow"
set vhigh = "$&vhigh"

* clock to output, edge 2 for A and edge 3 for B
meas tran a_rise trig v(clk) val=$vmid rise=3 targ v(qa) val=$vmid rise=1
meas tran b_rise trig v(clk) val=$vmid rise=4 targ v(qb) val=$vmid rise=1
meas tran a_fall trig v(clk) val=$vmid rise=4 targ v(qa) val=$vmid fall=1
meas tran b_fall trig v(clk) val=$vmid rise=5 targ v(qb) val=$vmid fall=1
meas tran a_rise_edge trig v(qa) val=$vlow rise=1 targ v(qa) val=$vhigh rise=1
meas tran a_fall_edge trig v(qa) val=$vhigh fall=1 targ v(qa) val=$vlow fall=1

* reset to output
meas tran a_reset trig v(reset_n) val=$vmid fall=1 targ v(qa) val=$vmid fall=2
meas tran b_reset trig v(reset_n) val=$vmid fall=1 targ v(qb) val=$vmid fall=2

* input charge over one rising edge
meas tran t_clk when v(clk)=$vmid rise=3
meas tran t_launch when v(launch)=$vmid rise=1
let clk_from = t_clk - 100p
let clk_to = t_clk + 300p
let launch_from = t_launch - 100p
let launch_to = t_launch + 300p
meas tran q_clk integ i(Vclk_sense) from=$&clk_from to=$&clk_to
meas tran q_launch integ i(Vlaunch_sense) from=$&launch_from to=$&launch_to

* levels after each edge
meas tran qa_0 find v(qa) at=1.5n
meas tran qb_0 find v(qb) at=1.5n
meas tran qa_2 find v(qa) at=3.6n
meas tran qb_2 find v(qb) at=3.6n
meas tran qa_3 find v(qa) at=4.85n
meas tran qb_3 find v(qb) at=4.85n
meas tran qa_4 find v(qa) at=6.1n
meas tran qb_4 find v(qb) at=6.1n
meas tran qa_6 find v(qa) at=9.0n
meas tran qb_6 find v(qb) at=9.0n
meas tran qa_7 find v(qa) at=9.65n
meas tran qb_7 find v(qb) at=9.65n
meas tran qa_8 find v(qa) at=10.8n
meas tran qb_8 find v(qb) at=10.8n
meas tran qa_9 find v(qa) at=12.3n
meas tran qb_9 find v(qb) at=12.3n
meas tran qa_10 find v(qa) at=13.6n
meas tran qb_10 find v(qb) at=13.6n
let high = vmid
let low_a = (qa_0 gt high) + (qa_3 gt high) + (qa_4 gt high) + (qa_8 gt high) + (qa_10 gt high)
let high_a = (qa_2 lt high) + (qa_6 lt high) + (qa_7 lt high) + (qa_9 lt high)
let low_b = (qb_0 gt high) + (qb_2 gt high) + (qb_4 gt high) + (qb_6 gt high) + (qb_8 gt high) + (qb_9 gt high)
let high_b = (qb_3 lt high) + (qb_7 lt high) + (qb_10 lt high)

let tcq_a_rise_ps = a_rise*1e12
let tcq_b_rise_ps = b_rise*1e12
let tcq_a_fall_ps = a_fall*1e12
let tcq_b_fall_ps = b_fall*1e12
let tcq_mismatch_ps = max(abs(a_rise - b_rise), abs(a_fall - b_fall))*1e12
let q_rise_ps = a_rise_edge*1e12
let q_fall_ps = a_fall_edge*1e12
let treset_a_ps = a_reset*1e12
let treset_b_ps = b_reset*1e12
let cin_clk_ff = q_clk/vnom*1e15
let cin_d_ff = q_launch/vnom*1e15
let level_errors = low_a + high_a + low_b + high_b
print tcq_a_rise_ps tcq_b_rise_ps tcq_a_fall_ps tcq_b_fall_ps tcq_mismatch_ps
print q_rise_ps q_fall_ps treset_a_ps treset_b_ps cin_clk_ff cin_d_ff level_errors
.endc
.end
