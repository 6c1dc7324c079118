`timescale 1ps / 1ps

// Binary to thermometer decoder: code k sets bits 0..k-1
module bhitti_therm #(
  parameter int unsigned CodeBits = 4,
  parameter int unsigned Width    = 15
) (
  input  logic [CodeBits-1:0] code,
  output logic [Width-1:0]    therm
);

  // Each output is formed from predecoded halves of the code, so that every code bit drives a
  // few predecode gates rather than all outputs. The direct form put a buffer tree on the
  // tracking path at the slow corner.
  localparam int unsigned LowBits  = CodeBits / 2;
  localparam int unsigned HighBits = CodeBits - LowBits;

  if (LowBits == 0) begin : g_direct
    for (genvar i = 0; i < Width; i++) begin : g_bit
      assign therm[i] = code > CodeBits'(i);
    end
  end else begin : g_split
    logic [HighBits-1:0]      high;
    logic [LowBits-1:0]       low;
    logic [2**HighBits-1:0]   high_above;
    logic [2**HighBits-1:0]   high_at;
    logic [2**LowBits-1:0]    low_above;

    assign high = code[CodeBits-1:LowBits];
    assign low  = code[LowBits-1:0];

    for (genvar j = 0; j < 2**HighBits; j++) begin : g_high
      assign high_at[j] = high == HighBits'(j);
      if (j < 2**HighBits - 1) begin : g_above
        assign high_above[j] = high > HighBits'(j);
      end else begin : g_top
        assign high_above[j] = 1'b0;
      end
    end

    for (genvar k = 0; k < 2**LowBits; k++) begin : g_low
      if (k < 2**LowBits - 1) begin : g_above
        assign low_above[k] = low > LowBits'(k);
      end else begin : g_top
        assign low_above[k] = 1'b0;
      end
    end

    for (genvar i = 0; i < Width; i++) begin : g_bit
      assign therm[i] = high_above[i >> LowBits] || (high_at[i >> LowBits] && low_above[i % 2**LowBits]);
    end
  end

endmodule
