`timescale 1ps/1ps
// Stand-in core for the agreement host: clk_div is the reference over eight, and early reads
// whether the fine code is below 71, whatever the coarse code
module agreement_fake_core_tb;
  logic ref_clk = 1'b0;
  always #625 ref_clk = ~ref_clk;

  logic [2:0] count = '0;
  logic clk_div = 1'b0;
  logic early = 1'b0;
  wire [14:0] coarse;
  wire [31:0] word3, word2, word1, word0;
  wire run, trial, step_reset, lock, out_of_range, finished;
  wire [126:0] fine = {word3[30:0], word2, word1, word0};

  always @(posedge ref_clk) begin
    count <= count + 3'd1;
    clk_div <= count < 3'd4;
    if (count == 3'd3) early <= $countones(fine) < 71;
  end

  loop_ctrl_wrap #(.PresetCoarse(0), .PresetFine(78), .HoldWrites(`HOLD)) host (
    .clk_div(clk_div), .early(early), .coarse_therm(coarse), .fine_word3(word3),
    .fine_word2(word2), .fine_word1(word1), .fine_word0(word0), .gate_run(run),
    .gate_trial(trial), .step_rst_n(step_reset), .lock(lock), .out_of_range(out_of_range),
    .finished(finished));

  initial #700000 $finish;
endmodule
