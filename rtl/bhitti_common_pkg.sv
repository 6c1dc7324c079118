`timescale 1ps / 1ps

// Controller states and code limits shared by the controller modules
package bhitti_common_pkg;

  localparam int CoarseBits = 4;
  localparam int FineBits   = 7;

  localparam logic [CoarseBits-1:0] CoarseMax = '1;
  localparam logic [FineBits-1:0]   FineMax   = '1;

  // Element k is the one that coarse code k + 1 adds to coarse code k
  localparam int CoarseElements = int'(CoarseMax);

  // Carry count of an element with no count measured yet. The line's elements have 73 to 77
  // fine codes a step on average at every corner, and element 0 has 87 to 93.
  localparam logic [FineBits-1:0] CarryCodesDefault = 7'd76;

  // STATUS.state reads these codes, and the loop bench waits on Override
  typedef enum logic [2:0] {
    Reset        = 3'd0,
    CoarseSearch = 3'd1,
    FineSearch   = 3'd2,
    Tracking     = 3'd3,
    Override     = 3'd4,
    Verify       = 3'd5,
    Idle         = 3'd6,
    CountSearch  = 3'd7
  } state_t;

endpackage
