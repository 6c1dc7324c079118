// segment: coarse cells and fine bank as one code-dependent delay for each edge
module segment_model (
  input  logic         in,
  input  logic [14:0]  coarse_therm,
  input  logic [126:0] fine_therm,
  output logic         out
);
  real rise_ps, fall_ps, shortest_ps;

  always_comb begin
    rise_ps = bhitti_model_pkg::segment_delay_ps($countones(coarse_therm), $countones(fine_therm));
    fall_ps = bhitti_model_pkg::segment_fall_delay_ps($countones(coarse_therm), $countones(fine_therm));
    shortest_ps = bhitti_model_pkg::segment_shortest_ps();
  end

  edge_delay u_delay (.in(in), .rise_ps(rise_ps), .fall_ps(fall_ps), .shortest_ps(shortest_ps),
                      .report(1'b1), .out(out));

endmodule
