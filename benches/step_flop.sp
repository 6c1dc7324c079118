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
Xgate 0 qa 0 vdd out_gate gate_inner vdd 0 line_gate
Xcopy 0 qb 0 vdd out_copy copy_inner vdd 0 line_gate
Xdummy clk qb reset_n q_dummy vdd 0 step_flop

* estimated wire, 5 fF each
XCwire_a qa 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XCwire_b qb 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43

.option method=trap trtol=1 reltol=1e-4
.control
tran 2p 14n 0 5p
set wr_singlescale
set wr_vecnames
wrdata step_flop_waves.txt v(clk) v(qa) v(qb) v(reset_n) v(launch) i(Vclk_sense) i(Vlaunch_sense)
shell python3 $ROOT/benches/run_cost.py --probe
.endc
.end
