// Start in lock with clk_div edges 10 ns apart, the first as early as the loop deck's, and a
// chosen detector decision
`timescale 1ps / 1ps

module loop_start_tb #(parameter bit Decision = 1'b1, parameter int unsigned ResetPs = 100);
  logic clk_div = 1'b0;
  logic early = 1'b0;
  wire [14:0] coarse_therm;
  wire [31:0] fine_word3, fine_word2, fine_word1, fine_word0;
  wire gate_run, gate_trial, step_rst_n, lock, out_of_range, finished;

  loop_ctrl_wrap #(.PresetCoarse(1), .PresetFine(30), .StartInLock(1'b1), .ResetPs(ResetPs)) wrapper (
    clk_div, early, coarse_therm, fine_word3, fine_word2, fine_word1, fine_word0,
    gate_run, gate_trial, step_rst_n, lock, out_of_range, finished
  );

  initial begin
    #680 clk_div = 1'b1;
    #5000 clk_div = 1'b0;
    early = Decision;
    #5000 clk_div = 1'b1;
    #5000 clk_div = 1'b0;
    #5000 clk_div = 1'b1;
    #100;
    if (gate_run !== 1'b1 || gate_trial !== 1'b0 || step_rst_n !== 1'b0 || coarse_therm !== 15'b1)
      $display("ERROR line controls are not those of tracking at coarse 1");
    $finish;
  end
endmodule
