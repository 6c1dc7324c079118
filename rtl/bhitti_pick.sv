`timescale 1ps / 1ps

// Late-select mux in front of the controller's registers
(* keep_hierarchy *)
module bhitti_pick #(
  parameter int unsigned Width = 1
) (
  input  logic             select,
  input  logic [Width-1:0] low,
  input  logic [Width-1:0] high,
  output logic [Width-1:0] picked
);

  assign picked = select ? high : low;

endmodule
