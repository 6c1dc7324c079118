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
Xgate ref 0 vdd_load 0 out_gate gate_inner vdd_load 0 line_gate
Xcopy ref 0 0 0 out_copy copy_inner vdd_load 0 line_gate
Xflop_a ref 0 vdd_load q_a vdd_load 0 step_flop
Xflop_b ref q_a vdd_load q_b vdd_load 0 step_flop

* div8 clock input, estimated at 8 fF
XCdiv ref 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* estimated wire, 30 fF
XCwire ref 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

.option method=trap trtol=1 reltol=1e-4
.control
tran 2p 5n 0 5p
set wr_singlescale
set wr_vecnames
wrdata rx_waves.txt v(clk_in) v(ref) i(Vclk_sense) i(Vref_sense) i(Vsupply)
shell python3 $ROOT/benches/run_cost.py --probe
.endc
.end
