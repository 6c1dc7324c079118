// Agreement bench host: the loop bench's host with hold set in its CTRL writes
`timescale 1ps / 1ps

module agreement_ctrl_wrap #(
  parameter int unsigned PresetCoarse = 0,
  parameter int unsigned PresetFine = 64
) (
  input clk_div,
  input early,
  output [14:0] coarse_therm,
  output [31:0] fine_word3,
  output [31:0] fine_word2,
  output [31:0] fine_word1,
  output [31:0] fine_word0,
  output gate_run,
  output gate_trial,
  output step_rst_n,
  output lock,
  output out_of_range,
  output finished
);

  loop_ctrl_wrap #(.PresetCoarse(PresetCoarse), .PresetFine(PresetFine)) host (
    .clk_div(clk_div), .early(early), .coarse_therm(coarse_therm),
    .fine_word3(fine_word3), .fine_word2(fine_word2), .fine_word1(fine_word1), .fine_word0(fine_word0),
    .gate_run(gate_run), .gate_trial(gate_trial), .step_rst_n(step_rst_n),
    .lock(lock), .out_of_range(out_of_range), .finished(finished)
  );

  // The loop host writes CTRL twice, to take the override and to release it. We set hold in
  // both while the write is on the bus, half a cfg_clk period before the register samples it,
  // so the release resumes tracking on the preset code without the verify trials.
  always @(posedge host.cfg_we) if (host.cfg_addr == 3'd0) host.cfg_wdata[3] = 1'b1;

endmodule
