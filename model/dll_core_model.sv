// Analog core of the loop as event-driven real-delay blocks
module dll_core_model (
  input  logic         ref_clk,
  input  logic [14:0]  coarse_therm,
  input  logic [126:0] fine_therm,
  input  logic         gate_run,
  input  logic         gate_trial,
  input  logic         step_rst_n,
  output logic         clk_div,
  output logic         launch,
  output logic         sample,
  output logic         l0,
  output logic         l1,
  output logic         l2,
  output logic         l3,
  output logic         l4,
  output logic         p0,
  output logic         early
);
  // Code drivers
  logic [14:0]  coarse_line = '0;
  logic [126:0] fine_line = '0;
  logic run_line = 1'b0;
  logic trial_line = 1'b0;
  logic step_reset_n = 1'b0;

  always @(coarse_therm) coarse_line <= #(bhitti_model_pkg::code_ps) coarse_therm;
  always @(fine_therm) fine_line <= #(bhitti_model_pkg::code_ps) fine_therm;
  always @(gate_run) run_line <= #(bhitti_model_pkg::code_ps) gate_run;
  always @(gate_trial) trial_line <= #(bhitti_model_pkg::code_ps) gate_trial;
  always @(step_rst_n) step_reset_n <= #(bhitti_model_pkg::code_ps) step_rst_n;

  // Divider and step flops
  logic step_a, step_b, copy_run;

  div8_model u_div8 (.clk(ref_clk), .out(clk_div), .launch(launch), .sample(sample));

  step_flop_model u_step_a (.clk(ref_clk), .d(launch), .reset_n(step_reset_n),
                            .delay_ps(bhitti_model_pkg::flop_a_ps), .q(step_a));
  step_flop_model u_step_b (.clk(ref_clk), .d(step_a), .reset_n(step_reset_n),
                            .delay_ps(bhitti_model_pkg::flop_b_ps), .q(step_b));

  // Gate and its copy
  assign copy_run = sample & run_line;

  line_gate_model u_gate (.ref_clk(ref_clk), .step(step_a), .run(run_line), .trial(trial_line), .out(l0));
  line_gate_model u_copy (.ref_clk(ref_clk), .step(step_b), .run(copy_run), .trial(trial_line), .out(p0));

  // Four segments on the shared codes
  segment_model u_seg1 (.in(l0), .coarse_therm(coarse_line), .fine_therm(fine_line), .out(l1));
  segment_model u_seg2 (.in(l1), .coarse_therm(coarse_line), .fine_therm(fine_line), .out(l2));
  segment_model u_seg3 (.in(l2), .coarse_therm(coarse_line), .fine_therm(fine_line), .out(l3));
  segment_model u_seg4 (.in(l3), .coarse_therm(coarse_line), .fine_therm(fine_line), .out(l4));

  pd_model u_pd (.clk(p0), .d(l4), .early(early));

endmodule
