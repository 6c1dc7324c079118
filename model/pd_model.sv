// pd: sense-amplifier detector with offset and metastable aperture
module pd_model (
  input  logic clk,
  input  logic d,
  output logic early = 1'b0
);
  localparam int History = 8;

  real change_ps[History];
  logic change_level[History];
  int unsigned changes = 0;

  int unsigned metastable = 0;

  // Recent transitions of d
  always @(d) begin
    for (int i = History - 1; i > 0; i--) begin
      change_ps[i] = change_ps[i - 1];
      change_level[i] = change_level[i - 1];
    end
    change_ps[0] = $realtime;
    change_level[0] = d;
    if (changes < History) changes++;
  end

  function automatic logic level_at(real at_ps);
    for (int i = 0; i < changes; i++)
      if (change_ps[i] <= at_ps) return change_level[i];
    return 1'b0;
  endfunction

  function automatic bit moved_within(real from_ps, real to_ps);
    for (int i = 0; i < changes; i++)
      if (change_ps[i] >= from_ps && change_ps[i] <= to_ps) return 1'b1;
    return 1'b0;
  endfunction

  // Decide after the resolve time, so every d edge inside the aperture is already recorded.
  // A positive offset means d must lead clk by that much to read early.
  always @(posedge clk) begin
    automatic real threshold_ps = $realtime - bhitti_model_pkg::pd_offset_ps;
    automatic real half_ps = bhitti_model_pkg::pd_aperture_ps / 2.0;
    #(bhitti_model_pkg::pd_ps);
    if (moved_within(threshold_ps - half_ps, threshold_ps + half_ps)) begin
      metastable++;
      early = bhitti_model_pkg::random_bit();
    end else begin
      early = level_at(threshold_ps);
    end
  end

endmodule
