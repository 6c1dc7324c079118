// step_flop: rising-edge flop with asynchronous active-low reset
module step_flop_model (
  input  logic clk,
  input  logic d,
  input  logic reset_n,
  output logic q
);
  logic state = 1'b0;
  real delay_ps;

  always @(posedge clk or negedge reset_n)
    if (!reset_n) state <= 1'b0;
    else state <= d;

  always_comb delay_ps = bhitti_model_pkg::flop_ps;

  edge_delay u_delay (.in(state), .delay_ps(delay_ps), .out(q));

endmodule
