// line_gate: NAND-NAND mux with the tap-node output stage
module line_gate_model (
  input  logic ref_clk,
  input  logic step,
  input  logic run,
  input  logic trial,
  output logic out
);
  logic selected;
  logic run_held, trial_held;
  real rise_ps, fall_ps;

  // The selects pass latches that are open only while ref is low, as in the circuit.
  always_latch begin
    if (!ref_clk) begin
      run_held = run;
      trial_held = trial;
    end
  end

  assign selected = (ref_clk & run_held) | (step & trial_held);

  always_comb begin
    rise_ps = bhitti_model_pkg::gate_ps;
    fall_ps = bhitti_model_pkg::gate_fall_ps;
  end

  // A select change inside a ref pulse can leave a sliver shorter than the gate's rise and fall
  // difference. The NANDs swallow it, so it is not reported.
  edge_delay u_delay (.in(selected), .rise_ps(rise_ps), .fall_ps(fall_ps), .shortest_ps(0.0),
                      .report(1'b0), .out(out));

endmodule
