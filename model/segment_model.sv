// segment: coarse cells and fine bank as one code-dependent delay
module segment_model (
  input  logic         in,
  input  logic [14:0]  coarse_therm,
  input  logic [126:0] fine_therm,
  output logic         out
);
  real delay_ps;

  always_comb
    delay_ps = bhitti_model_pkg::segment_delay_ps($countones(coarse_therm), $countones(fine_therm));

  edge_delay u_delay (.in(in), .delay_ps(delay_ps), .out(out));

endmodule
