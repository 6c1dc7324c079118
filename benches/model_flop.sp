* model bench: divider and step flops

.include @HEADER@
.include @NETLIST@
.option method=trap trtol=1 reltol=1e-4

Vdd vpwr 0 @VDD@

* interface clock through the receiver
Vclk clk_src 0 @CLK_PWL@
Rclk clk_src clk_in 50
Xrx clk_in ref vpwr 0 rx
Cwire_ref ref 0 10f

* divider and step flops
Xdiv ref clk_div launch sample vpwr 0 div8
Xstep_a ref launch step_reset_n step_a vpwr 0 step_flop
Xstep_b ref step_a step_reset_n step_b vpwr 0 step_flop
Xstep_dummy ref step_b step_reset_n step_dummy vpwr 0 step_flop
Cclk_div clk_div 0 20f

* trial selected, gate_run low
Vgate_trial gate_trial 0 @VDD@
Vgate_run gate_run 0 0
Vstep_rst_n step_rst_n 0 @RESET_PWL@
Xdrive_trial gate_trial trial trial_b vpwr 0 code_driver
Xdrive_run gate_run run run_b vpwr 0 code_driver
Xdrive_step step_rst_n step_reset_n step_reset vpwr 0 code_driver

* line gate and its copy, the loads of the step flops and of sample
Xrun_sample sample run 0 0 vpwr vpwr run_sample sky130_fd_sc_hd__and2_1
Xgate ref step_a run trial l0 l0_inner vpwr 0 line_gate
Xcopy ref step_b run_sample trial p0 p0_inner vpwr 0 line_gate

* divider power-up state, every stage at zero
.ic v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)=0
.ic v(xdiv.q1_b)=@VDD@ v(xdiv.q2_b)=@VDD@ v(xdiv.q3_b)=@VDD@
.ic v(xdiv.launch_q)=0 v(xdiv.sample_q)=0

.control
set num_threads=1
save v(ref) v(clk_div) v(launch) v(sample) v(step_a) v(step_b) v(step_reset_n)
tran @STEP@ @STOP@ 0 @STEP@
wrdata @OUTPUT@ v(ref) v(clk_div) v(launch) v(sample) v(step_a) v(step_b) v(step_reset_n)
.endc
.end
