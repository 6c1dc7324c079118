// segment: coarse cells and fine bank as one code-dependent delay for each edge
module segment_model (
  input  logic         in,
  input  logic [14:0]  coarse_therm,
  input  logic [126:0] fine_therm,
  input  logic         trial,
  output logic         out
);
  // Coarse controls as the cells see them. In run mode a rising control of cell k passes only
  // while the cell's forward input is low, as the retiming latch in the core does, and a falling
  // one passes at once. The forward input lags the segment input by k forward NANDs and is
  // inverted at odd k.
  logic [14:0] cells;

  for (genvar k = 0; k < 15; k++) begin : element
    logic forward = 1'(k % 2);
    logic control = 1'b0;

    if (k == 0) begin : first
      always @(in) forward = in;
    end else begin : later
      always @(in) forward <= #(real'(k) * bhitti_model_pkg::forward_nand_ps()) in ^ 1'(k % 2);
    end

    always @(coarse_therm[k] or trial or forward)
      if (!coarse_therm[k]) control = 1'b0;
      else if (trial || !forward) control = 1'b1;

    assign cells[k] = control;
  end

  // Fine codes change load only, so they pass at once
  int coarse, fine;
  real rise_ps, fall_ps, shortest_ps;

  always_comb begin
    coarse = bhitti_model_pkg::leading_ones(cells);
    fine = $countones(fine_therm);
    rise_ps = bhitti_model_pkg::segment_delay_ps(coarse, fine);
    fall_ps = bhitti_model_pkg::segment_fall_delay_ps(coarse, fine);
    shortest_ps = bhitti_model_pkg::segment_shortest_ps();
  end

  edge_delay u_delay (.in(in), .rise_ps(rise_ps), .fall_ps(fall_ps), .shortest_ps(shortest_ps),
                      .report(1'b1), .out(out));

endmodule
