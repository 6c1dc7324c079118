`timescale 1ps / 1ps

// Settling run of the loop bench on the real-number core: the bench host and controller of the
// transistor deck around dll_core_model, with the corner parameters given as plusargs.
module loop_model_tb #(
  parameter int unsigned PresetCoarse = 0,
  parameter int unsigned PresetFine = 64,
  parameter int unsigned OverrideCycles = 1,
  parameter int unsigned HoldCycles = 6,
  parameter bit Hold = 1'b0,
  parameter int unsigned PresetVotes = 4
);
  import bhitti_model_pkg::*;

  // Reference
  logic ref_clk = 1'b0;
  real period_ps = 1250.0;
  real fref_mhz = 800.0;
  int unsigned max_cycles = 4000;
  int unsigned ref_cycles = 0;

  // Controller outputs reach the core this long after clk_div, as in the transistor deck
  localparam int unsigned ControllerPs = 300;

  wire clk_div, launch, sample, early;
  wire [14:0] coarse_out;
  wire [31:0] fine_word3, fine_word2, fine_word1, fine_word0;
  wire gate_run_out, gate_trial_out, step_rst_n_out, lock, out_of_range, finished;
  wire l0, l1, l2, l3, l4, p0;

  wire [14:0] coarse_therm;
  wire [126:0] fine_therm;
  wire gate_run, gate_trial, step_rst_n;

  assign #(ControllerPs) coarse_therm = coarse_out;
  assign #(ControllerPs) fine_therm = {fine_word3[30:0], fine_word2, fine_word1, fine_word0};
  assign #(ControllerPs) gate_run = gate_run_out;
  assign #(ControllerPs) gate_trial = gate_trial_out;
  assign #(ControllerPs) step_rst_n = step_rst_n_out;

  loop_ctrl_wrap #(
    .PresetCoarse(PresetCoarse), .PresetFine(PresetFine),
    .OverrideCycles(OverrideCycles), .HoldCycles(HoldCycles),
    .Hold(Hold), .PresetVotes(PresetVotes)
  ) u_host (
    .clk_div(clk_div), .early(early),
    .coarse_therm(coarse_out),
    .fine_word3(fine_word3), .fine_word2(fine_word2), .fine_word1(fine_word1),
    .fine_word0(fine_word0),
    .gate_run(gate_run_out), .gate_trial(gate_trial_out), .step_rst_n(step_rst_n_out),
    .lock(lock), .out_of_range(out_of_range), .finished(finished)
  );

  dll_core_model u_core (
    .ref_clk(ref_clk), .coarse_therm(coarse_therm), .fine_therm(fine_therm),
    .gate_run(gate_run), .gate_trial(gate_trial), .step_rst_n(step_rst_n),
    .clk_div(clk_div), .launch(launch), .sample(sample),
    .l0(l0), .l1(l1), .l2(l2), .l3(l3), .l4(l4), .p0(p0), .early(early)
  );

  // Corner parameters
  `define MODEL_ARG(name) if (!$value$plusargs(`"name=%f`", name)) begin \
      $display("ERROR missing +name"); $finish; end

  // The bench writes one MODEL_ARG line for each parameter that the model bench measured
  initial begin
    `include "model_arguments.svh"
    `MODEL_ARG(fref_mhz)
    void'($value$plusargs("max_cycles=%d", max_cycles));
    period_ps = 1.0e6 / fref_mhz;
  end

  initial forever begin
    #(period_ps / 2.0) ref_clk = 1'b1;
    #(period_ps / 2.0) ref_clk = 1'b0;
  end

  // End of the run
  always @(posedge ref_clk) begin
    ref_cycles++;
    if (ref_cycles > max_cycles) begin
      $display("ERROR no finish within %0d reference cycles", max_cycles);
      $finish;
    end
  end

  always @(posedge finished) begin
    $display("finished at %0t ps", $time);
    $finish;
  end

endmodule
