// step_flop: rising-edge flop with asynchronous active-low reset
module step_flop_model (
  input  logic clk,
  input  logic d,
  input  logic reset_n,
  input  real  delay_ps,
  output logic q
);
  logic state = 1'b0;

  always @(posedge clk or negedge reset_n)
    if (!reset_n) state <= 1'b0;
    else state <= d;

  edge_delay u_delay (.in(state), .rise_ps(delay_ps), .fall_ps(delay_ps), .shortest_ps(0.0),
                      .report(1'b1), .out(q));

endmodule
