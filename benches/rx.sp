* rx bench: interface clock into the ref net at 800 MHz

Vsupply vdd 0 {vdd}
Vload_supply vdd_load 0 {vdd}

* interface clock, 50 ohm source with 50 ps edges
Vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 575p 1.25n)
Rclk clk_src clk_sense 50
Vclk_sense clk_sense clk_in 0

Xdut clk_in rx_out vdd 0 rx

* The zero-volt source meters the charge of the whole ref net.
Vref_sense rx_out ref 0

* ref net loads
* Line gate in run, gate copy idle, both step flops out of reset. They sit on
* their own supply so that the receiver power is metered alone.
Xgate ref 0 vdd_load 0 out_gate vdd_load 0 line_gate
Xcopy ref 0 0 0 out_copy vdd_load 0 line_gate
Xflop_a ref 0 vdd_load q_a vdd_load 0 step_flop
Xflop_b ref q_a vdd_load q_b vdd_load 0 step_flop

* div8 clock input, estimated at 8 fF
XCdiv ref 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* estimated wire, 30 fF
XCwire ref 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

.option method=trap
.control
tran 2p 5n
let vnom = v(vdd)[0]
let vmid = vnom/2
let vlow = 0.2*vnom
let vhigh = 0.8*vnom
set vmid = "$&vmid"
set vlow = "$&vlow"
set vhigh = "$&vhigh"

* third cycle edges
meas tran rise_delay trig v(clk_in) val=$vmid rise=3 targ v(ref) val=$vmid rise=3
meas tran fall_delay trig v(clk_in) val=$vmid fall=3 targ v(ref) val=$vmid fall=3
meas tran rise_edge trig v(ref) val=$vlow rise=3 targ v(ref) val=$vhigh rise=3
meas tran fall_edge trig v(ref) val=$vhigh fall=3 targ v(ref) val=$vlow fall=3
meas tran high_time trig v(ref) val=$vmid rise=3 targ v(ref) val=$vmid fall=3

* input charge over one rising edge
meas tran t_in when v(clk_in)=$vmid rise=3
let q_from = t_in - 100p
let q_to = t_in + 400p
meas tran q_in integ i(Vclk_sense) from=$&q_from to=$&q_to
meas tran q_ref integ i(Vref_sense) from=$&q_from to=$&q_to
meas tran i_supply avg i(Vsupply) from=1.75n to=4.25n

let tpd_rise_ps = rise_delay*1e12
let tpd_fall_ps = fall_delay*1e12
let tpd_ps = (rise_delay + fall_delay)/2*1e12
let rise_ps = rise_edge*1e12
let fall_ps = fall_edge*1e12
let duty_pct = high_time/1.25n*100
let cin_ff = q_in/vnom*1e15
let ref_load_ff = q_ref/vnom*1e15
let power_uw = -i_supply*vnom*1e6
print tpd_rise_ps tpd_fall_ps tpd_ps rise_ps fall_ps duty_pct cin_ff ref_load_ff power_uw
.endc
.end
