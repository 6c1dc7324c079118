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

.option method=trap trtol=1 reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 2p 5n 0 5p
wrdata tap_buffer_nominal.txt v(in) v(out) i(Vin_sense) i(Vsupply)

* buffer supply 25 mV up and down for the delay slope
let vup = v(vdd)[0] + 0.025
let vdown = v(vdd)[0] - 0.025
set vup = "$&vup"
set vdown = "$&vdown"
alter Vsupply dc = $vup
tran 2p 5n 0 5p
wrdata tap_buffer_up.txt v(in) v(out) i(Vin_sense) i(Vsupply)
alter Vsupply dc = $vdown
tran 2p 5n 0 5p
wrdata tap_buffer_down.txt v(in) v(out) i(Vin_sense) i(Vsupply)
shell python3 $ROOT/benches/run_cost.py --probe
.endc
.end
