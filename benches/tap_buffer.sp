* tap_buffer bench: tap-node clock into eight capture flops at 800 MHz

Vsupply vdd 0 {vdd}
Vflop_supply vdd_flop 0 {vdd}

* tap node clock, 50 ohm source with 50 ps edges
Vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 575p 1.25n)
Rclk clk_src in_sense 50

* The zero-volt source meters the input charge.
Vin_sense in_sense in 0

Xdut in out vdd 0 tap_buffer

* capture flops on their own supply, so the buffer current is metered alone
Xflop0 out 0 0 0 vdd_flop vdd_flop q0 sky130_fd_sc_hd__dfxtp_1
Xflop1 out 0 0 0 vdd_flop vdd_flop q1 sky130_fd_sc_hd__dfxtp_1
Xflop2 out 0 0 0 vdd_flop vdd_flop q2 sky130_fd_sc_hd__dfxtp_1
Xflop3 out 0 0 0 vdd_flop vdd_flop q3 sky130_fd_sc_hd__dfxtp_1
Xflop4 out 0 0 0 vdd_flop vdd_flop q4 sky130_fd_sc_hd__dfxtp_1
Xflop5 out 0 0 0 vdd_flop vdd_flop q5 sky130_fd_sc_hd__dfxtp_1
Xflop6 out 0 0 0 vdd_flop vdd_flop q6 sky130_fd_sc_hd__dfxtp_1
Xflop7 out 0 0 0 vdd_flop vdd_flop q7 sky130_fd_sc_hd__dfxtp_1

* estimated wire, 40 fF
* A kit MIM capacitor stands in for the wire so that it follows the cap corner.
XCwire out 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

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
meas tran rise_delay trig v(in) val=$vmid rise=3 targ v(out) val=$vmid rise=3
meas tran fall_delay trig v(in) val=$vmid fall=3 targ v(out) val=$vmid fall=3
meas tran rise_edge trig v(out) val=$vlow rise=3 targ v(out) val=$vhigh rise=3
meas tran fall_edge trig v(out) val=$vhigh fall=3 targ v(out) val=$vlow fall=3
meas tran t_in when v(in)=$vmid rise=3
let q_from = t_in - 100p
let q_to = t_in + 400p
meas tran q_in integ i(Vin_sense) from=$&q_from to=$&q_to
meas tran i_supply avg i(Vsupply) from=1.75n to=4.25n

let tpd_rise_ps = rise_delay*1e12
let tpd_fall_ps = fall_delay*1e12
let tpd_ps = (rise_delay + fall_delay)/2*1e12
let rise_ps = rise_edge*1e12
let fall_ps = fall_edge*1e12
let cin_ff = q_in/vnom*1e15
let power_uw = -i_supply*vnom*1e6
print tpd_rise_ps tpd_fall_ps tpd_ps rise_ps fall_ps cin_ff power_uw

* delay slope against the buffer supply, 25 mV each side
set vnom = "$&vnom"
let vup = vnom + 0.025
alter Vsupply dc = $&vup
tran 2p 5n
meas tran rise_up trig v(in) val=$vmid rise=3 targ v(out) val=$vmid rise=3
meas tran fall_up trig v(in) val=$vmid fall=3 targ v(out) val=$vmid fall=3
set rise_up = "$&rise_up"
set fall_up = "$&fall_up"
let vdown = $vnom - 0.025
alter Vsupply dc = $&vdown
tran 2p 5n
meas tran rise_down trig v(in) val=$vmid rise=3 targ v(out) val=$vmid rise=3
meas tran fall_down trig v(in) val=$vmid fall=3 targ v(out) val=$vmid fall=3

let slope_rise_ps_per_v = ($rise_up - rise_down)/0.05*1e12
let slope_fall_ps_per_v = ($fall_up - fall_down)/0.05*1e12
print slope_rise_ps_per_v slope_fall_ps_per_v
.endc
.end
