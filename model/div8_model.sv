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
  real clk_ps, launch_ps, sample_ps;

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

  // Each output has its own delay
  always_comb begin
    clk_ps = bhitti_model_pkg::div_clk_ps;
    launch_ps = bhitti_model_pkg::div_launch_ps;
    sample_ps = bhitti_model_pkg::div_sample_ps;
  end

  edge_delay u_out (.in(divided), .rise_ps(clk_ps), .fall_ps(clk_ps), .shortest_ps(0.0), .report(1'b1),
               .out(out));
  edge_delay u_launch (.in(launch_early), .rise_ps(launch_ps), .fall_ps(launch_ps), .shortest_ps(0.0),
                       .report(1'b1), .out(launch));
  edge_delay u_sample (.in(sample_early), .rise_ps(sample_ps), .fall_ps(sample_ps), .shortest_ps(0.0),
                       .report(1'b1), .out(sample));

endmodule
