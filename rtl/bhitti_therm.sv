`timescale 1ps / 1ps

// Binary to thermometer decoder: code k sets bits 0..k-1
module bhitti_therm #(
  parameter int unsigned CodeBits = 4,
  parameter int unsigned Width    = 15
) (
  input  logic [CodeBits-1:0] code,
  output logic [Width-1:0]    therm
);

  for (genvar i = 0; i < Width; i++) begin : g_bit
    assign therm[i] = code > CodeBits'(i);
  end

endmodule
