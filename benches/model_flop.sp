* model bench: divider, step flops and gate in a trial

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/fine_bank.spice
.option method=trap

Vdd vpwr 0 @VDD@

* interface clock through the receiver
Vclk clk_src 0 @CLK_PWL@
Rclk clk_src clk_in 50
Xrx clk_in ref vpwr 0 rx
Cwire_ref ref 0 10f

* divider and step flops
Xdiv ref clk_div launch sample vpwr 0 div8
Xstep_a ref launch step_rst_n step_a vpwr 0 step_flop
Xstep_b ref step_a step_rst_n step_b vpwr 0 step_flop
Cclk_div clk_div 0 20f

* trial selected, gate_run low
Vtrial_n trial_n 0 0
Vrun_n run_n 0 @VDD@
Vgate_run gate_run 0 0
Vrst step_rst 0 @RESET_PWL@
Xdrive_trial trial_n trial trial_b vpwr 0 code_driver
Xdrive_run run_n run run_b vpwr 0 code_driver
Xdrive_step step_rst step_rst_n step_rst_n_b vpwr 0 code_driver

* line gate and its copy
Xrun_sample sample gate_run 0 0 vpwr vpwr run_sample sky130_fd_sc_hd__and2_1
Xgate ref step_a run trial l0 vpwr 0 line_gate
Xcopy ref step_b run_sample trial p0 vpwr 0 line_gate

* tap-node loads on l0 and p0 at coarse 0, fine 0
Vfine_off fine_off 0 0
Vfine_off_b fine_off_b 0 @VDD@
Vcoarse_off coarse_off 0 0
Xbank_l0 l0 fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b vpwr 0
+ fine_bank
Xcell_l0 l0 coarse_off vpwr cell_l0_fwd cell_l0_ret vpwr 0 coarse_cell
Xbuf_l0 l0 buf_l0 vpwr 0 tap_buffer
Xpd_l0 l0 l0 early_l0 vpwr 0 pd
Xbank_p0 p0 fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b
+ fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b fine_off_b vpwr 0
+ fine_bank
Xcell_p0 p0 coarse_off vpwr cell_p0_fwd cell_p0_ret vpwr 0 coarse_cell
Xbuf_p0 p0 buf_p0 vpwr 0 tap_buffer
Xpd_p0 p0 p0 early_p0 vpwr 0 pd

* divider power-up state, every stage at zero
.ic v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)=0
.ic v(xdiv.q1_b)=@VDD@ v(xdiv.q2_b)=@VDD@ v(xdiv.q3_b)=@VDD@
.ic v(xdiv.launch_q)=0 v(xdiv.sample_q)=0

.control
set num_threads=1
save v(ref) v(clk_div) v(launch) v(sample) v(step_a) v(step_b) v(p0) v(step_rst_n)
tran @STEP@ @STOP@ 0 @STEP@
wrdata @OUTPUT@ v(ref) v(clk_div) v(launch) v(sample) v(step_a) v(step_b) v(p0) v(step_rst_n)
.endc
.end
