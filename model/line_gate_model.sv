// line_gate: NAND-NAND mux with the tap-node output stage
module line_gate_model (
  input  logic ref_clk,
  input  logic step,
  input  logic run,
  input  logic trial,
  output logic out
);
  logic selected;
  real delay_ps;

  assign selected = (ref_clk & run) | (step & trial);
  always_comb delay_ps = bhitti_model_pkg::gate_ps;

  edge_delay u_delay (.in(selected), .delay_ps(delay_ps), .out(out));

endmodule
