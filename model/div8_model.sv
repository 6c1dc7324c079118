// div8: divide-by-8 controller clock with launch and sample strobes
module div8_model (
  input  logic clk,
  output logic out,
  output logic launch,
  output logic sample
);
  logic [2:0] count = 3'd7;
  logic divided = 1'b0;
  logic launch_early = 1'b0;
  logic sample_early = 1'b0;
  real delay_ps;

  // Edge index 0 raises the divided clock
  always @(posedge clk) begin
    count <= count + 3'd1;
    divided <= (count + 3'd1) < 3'd4;
  end

  // Strobes retimed on falling edges, one reference cycle wide
  always @(negedge clk) begin
    launch_early <= count == 3'd1;
    sample_early <= count == 3'd2;
  end

  always_comb delay_ps = bhitti_model_pkg::div_ps;

  edge_delay u_out (.in(divided), .delay_ps(delay_ps), .out(out));
  edge_delay u_launch (.in(launch_early), .delay_ps(delay_ps), .out(launch));
  edge_delay u_sample (.in(sample_early), .delay_ps(delay_ps), .out(sample));

endmodule
