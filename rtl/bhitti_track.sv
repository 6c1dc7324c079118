`timescale 1ps / 1ps

// Tracking filter for run mode. Every controller cycle gives one detector decision, and each
// group of three (not overlapping) gives a majority vote that moves the fine code up on early
// and down on late, by a step that doubles after two moves the same way up to gear_max. Lock
// follows two reversals of the vote. It is lost on a lost reference, or when a vote one way is
// followed by three unanimous votes (all three decisions alike) the same way.
// Drift past a fine end carries into the coarse code: coarse moves one element and fine moves
// back by the fine codes of that element's step, as measured by the sequencer's count search or
// learned from an earlier carry. An element with no count of its own takes the count measured
// last for any element, or CarryCodesDefault before any (after a preset or override start, or
// where neither neighbour of the found code had a lock point in the fine range). When lock
// returns after a carry, the element's count is set from the fine codes before and after it.
// Votes that push past either end of the whole range set out_of_range until a vote moves back or
// tracking ends.
module bhitti_track import bhitti_common_pkg::*; (
  input  logic                           clk_div,
  input  logic                           rst_n,
  input  logic                           active,
  input  logic                           leave,
  input  logic                           skip,
  input  logic                           ref_lost,
  input  logic                           clear_loss,
  input  logic                           early,
  input  logic [3:0]                     gear_max,
  input  logic [CoarseBits-1:0]          coarse,
  input  logic [FineBits-1:0]            fine,
  input  logic                           count_valid,
  input  logic [CoarseBits-1:0]          count_element,
  input  logic [FineBits-1:0]            count_codes,

  output logic                           move,
  output logic [1:0][CoarseBits-1:0]     coarse_next,
  output logic [1:0][FineBits-1:0]       fine_next,
  output logic                           lock,
  output logic                           out_of_range,
  output logic [7:0]                     loss_count
);

  localparam int FineTop      = int'(FineMax);
  localparam int LossVotes    = 4;
  localparam int BlockedVotes = 4;

  // Carry counts by element, zero where none is known yet
  logic [CoarseElements-1:0][FineBits-1:0] counts_q;
  logic [FineBits-1:0]                     recent_q;

  // A carry only happens on a unit step from a fine end, so it lands where the old threshold (one
  // code past the end) sits on the new coarse code: FineMax + 1 - n going up, n - 1 going down.
  // The landing codes are registered to keep the table lookup off the vote path. They are one
  // cycle late after a change of coarse code or table, which is safe because votes come at most
  // every third cycle and only a vote, a search or a table write changes either.
  logic [CoarseBits-1:0] element_up;
  logic [CoarseBits-1:0] element_down;
  logic [FineBits-1:0]   known_up;
  logic [FineBits-1:0]   known_down;
  logic [FineBits-1:0]   land_up;
  logic [FineBits-1:0]   land_down;

  assign element_up   = coarse;
  assign element_down = coarse - 1'b1;
  assign known_up     = coarse != CoarseMax ? counts_q[element_up] : '0;
  assign known_down   = coarse != '0 ? counts_q[element_down] : '0;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      land_up   <= '0 - CarryCodesDefault;
      land_down <= CarryCodesDefault - 1'b1;
    end else begin
      land_up   <= '0 - (known_up != '0 ? known_up : recent_q);
      land_down <= (known_down != '0 ? known_down : recent_q) - 1'b1;
    end
  end

  // Carry awaiting its relock
  logic                  carry_pending_q;
  logic                  carry_up_q;
  logic [CoarseBits-1:0] carry_element;

  assign carry_element = carry_up_q ? coarse - 1'b1 : coarse;

  typedef struct packed {
    logic [1:0] early_count;
    logic       last_up;
    logic [2:0] run;
    logic [3:0] step;
    logic [1:0] reversals;
    logic [2:0] blocked;
    logic       lock;
    logic       out_of_range;
    logic [7:0] loss_count;
    logic       carry_pending;
    logic       carry_up;
    logic       learn;
    logic [6:0] learned;
  } filter_t;

  logic [1:0] group_q;
  logic [1:0] early_q;
  logic       last_up_q;
  logic [2:0] run_q;
  logic [3:0] step_q;
  logic [1:0] reversals_q;
  logic [2:0] blocked_q;

  logic       vote;
  logic [3:0] gear_limit;
  typedef struct packed {
    logic [CoarseBits-1:0] coarse;
    logic [FineBits-1:0]   fine;
    logic                  carry;
    logic                  blocked;
    logic                  clamped;
  } code_move_t;

  // One vote's move of the code. Past a fine end a longer step is clamped to the end, and a
  // unit step carries into the coarse code unless that is at its own end too.
  function automatic code_move_t move_code(input logic up, input logic [3:0] step,
                                           input logic [CoarseBits-1:0] from_coarse,
                                           input logic [FineBits-1:0] from_fine,
                                           input logic [FineBits-1:0] land_up_fine,
                                           input logic [FineBits-1:0] land_down_fine);
    logic [FineBits:0] sum;
    logic              coarse_end;

    sum        = up ? {1'b0, from_fine} + (FineBits + 1)'(step) : {1'b0, from_fine} - (FineBits + 1)'(step);
    coarse_end = from_coarse == (up ? CoarseMax : '0);

    move_code.coarse  = from_coarse;
    move_code.fine    = sum[FineBits-1:0];
    move_code.carry   = 1'b0;
    move_code.blocked = 1'b0;
    move_code.clamped = 1'b0;

    if (sum[FineBits]) begin
      if (step != 4'd1 && !coarse_end) begin
        move_code.clamped = 1'b1;
        move_code.fine    = up ? FineMax : '0;
      end else if (coarse_end) begin
        move_code.blocked = 1'b1;
        move_code.fine    = up ? FineMax : '0;
      end else begin
        move_code.carry  = 1'b1;
        move_code.coarse = up ? from_coarse + 1'b1 : from_coarse - 1'b1;
        move_code.fine   = up ? land_up_fine : land_down_fine;
      end
    end
  endfunction

  // Longer step after two moves the same way
  logic [4:0] step_doubled;
  logic       step_capped;
  logic [3:0] step_far;

  assign step_doubled = run_q >= 3'd2 ? {step_q, 1'b0} : {1'b0, step_q};
  assign step_capped  = step_doubled > {1'b0, gear_limit};
  assign step_far     = step_capped ? gear_limit : step_doubled[3:0];

  filter_t    held;
  filter_t    next [2];
  filter_t    next_d;

  assign vote       = active && group_q == 2'd2;
  assign move       = vote;
  assign gear_limit = gear_max == 4'd0 ? 4'd1 : gear_max;
  assign held       = {early_q, last_up_q, run_q, step_q, reversals_q, blocked_q, lock, out_of_range,
                       loss_count, carry_pending_q, carry_up_q, 1'b0, FineBits'(0)};

  // The detector decision arrives late in the cycle, so both answers are worked out from the
  // registered state and the decision only selects between them in front of the registers.
  for (genvar answer = 0; answer < 2; answer++) begin : g_answer
    logic [1:0] early_total;
    logic       vote_up;

    assign early_total = early_q + 2'(answer);
    assign vote_up     = early_total >= 2'd2;

    // Gear
    logic       same;
    logic       reversal;
    logic [2:0] run_d;
    logic [3:0] step_d;
    logic [1:0] reversals_d;

    assign same        = run_q != 3'd0 && vote_up == last_up_q && (early_total == 2'd3 || early_total == 2'd0);
    assign reversal    = run_q != 3'd0 && vote_up != last_up_q;
    assign run_d       = !same ? 3'd1 : (run_q == 3'd7 ? 3'd7 : run_q + 3'd1);
    assign step_d      = same ? step_far : 4'd1;
    assign reversals_d = reversal && reversals_q != 2'd2 ? reversals_q + 2'd1 : reversals_q;

    // Every step length is tried at once to keep the adders off the gear decision
    code_move_t unit_move;
    code_move_t doubled_move;
    code_move_t capped_move;
    code_move_t moved;
    logic       carry;
    logic       blocked;
    logic       clamped;

    assign unit_move    = move_code(vote_up, 4'd1, coarse, fine, land_up, land_down);
    assign doubled_move = move_code(vote_up, step_doubled[3:0], coarse, fine, land_up, land_down);
    assign capped_move  = move_code(vote_up, gear_limit, coarse, fine, land_up, land_down);
    assign moved        = !same ? unit_move : (step_capped ? capped_move : doubled_move);
    assign carry        = moved.carry;
    assign blocked      = moved.blocked;
    assign clamped      = moved.clamped;

    // The vote that brings lock back is a reversal and a unit step, so the threshold lies between
    // its two codes. Before a carry the threshold sat between the fine end and one code past it.
    logic [FineBits-1:0] bracket_low;
    logic                bracket_inside;

    assign bracket_low    = vote_up ? fine : fine - 1'b1;
    assign bracket_inside = (vote_up || fine != '0) && bracket_low != FineMax;

    assign coarse_next[answer] = moved.coarse;
    assign fine_next[answer]   = moved.fine;

    // Lock, loss and range
    logic    out_of_range_d;
    filter_t candidate;

    assign out_of_range_d = blocked ? (out_of_range || blocked_q >= 3'(BlockedVotes - 1)) : 1'b0;

    always_comb begin
      candidate = held;

      if (!active || ref_lost) begin
        candidate.early_count   = 2'd0;
        candidate.last_up       = 1'b0;
        candidate.run           = 3'd0;
        candidate.step          = 4'd1;
        candidate.reversals     = 2'd0;
        candidate.blocked       = 3'd0;
        candidate.lock          = 1'b0;
        candidate.out_of_range  = 1'b0;
        candidate.carry_pending = 1'b0;
      end else if (skip) begin
        candidate.early_count = 2'd0;
      end else if (!vote) begin
        candidate.early_count = early_total;
      end else begin
        candidate.early_count  = 2'd0;
        candidate.last_up      = vote_up;
        candidate.blocked      = !blocked ? 3'd0 : (blocked_q == 3'd7 ? 3'd7 : blocked_q + 3'd1);
        candidate.out_of_range = out_of_range_d;

        if (clamped) begin
          candidate.run  = 3'd0;
          candidate.step = 4'd1;
        end else if (carry) begin
          // Restart the gear and the settling count on the new coarse code
          candidate.run           = 3'd0;
          candidate.step          = 4'd1;
          candidate.reversals     = 2'd0;
          candidate.lock          = 1'b0;
          candidate.carry_pending = 1'b1;
          candidate.carry_up      = vote_up;
        end else begin
          candidate.run  = run_d;
          candidate.step = step_d;
          if (run_d >= 3'(LossVotes)) begin
            candidate.reversals = 2'd0;
            candidate.lock      = 1'b0;
            if (lock && loss_count != '1) candidate.loss_count = loss_count + 8'd1;
          end else begin
            candidate.reversals = reversals_d;
            candidate.lock      = (lock || reversals_d == 2'd2) && !out_of_range_d;
            if (candidate.lock && carry_pending_q) begin
              candidate.carry_pending = 1'b0;
              candidate.learn         = bracket_inside;
              candidate.learned       = carry_up_q ? FineMax - bracket_low : bracket_low + 1'b1;
            end
          end
        end
      end

      // Lock and the range flag fall on the edge that leaves tracking, not one cycle later
      if (leave) begin
        candidate.lock          = 1'b0;
        candidate.out_of_range  = 1'b0;
        candidate.carry_pending = 1'b0;
        candidate.learn         = 1'b0;
      end

      if (ref_lost && lock && loss_count != '1) candidate.loss_count = loss_count + 8'd1;
      if (clear_loss) candidate.loss_count = 8'd0;
    end

    assign next[answer] = candidate;
  end

  bhitti_pick #(.Width($bits(filter_t))) u_pick (
    .select (early),
    .low    (next[0]),
    .high   (next[1]),
    .picked (next_d)
  );

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      group_q         <= 2'd0;
      early_q         <= 2'd0;
      last_up_q       <= 1'b0;
      run_q           <= 3'd0;
      step_q          <= 4'd1;
      reversals_q     <= 2'd0;
      blocked_q       <= 3'd0;
      lock            <= 1'b0;
      out_of_range    <= 1'b0;
      loss_count      <= 8'd0;
      carry_pending_q <= 1'b0;
      carry_up_q      <= 1'b0;
    end else begin
      group_q         <= !active || vote || skip || ref_lost ? 2'd0 : group_q + 2'd1;
      early_q         <= next_d.early_count;
      last_up_q       <= next_d.last_up;
      run_q           <= next_d.run;
      step_q          <= next_d.step;
      reversals_q     <= next_d.reversals;
      blocked_q       <= next_d.blocked;
      lock            <= next_d.lock;
      out_of_range    <= next_d.out_of_range;
      loss_count      <= next_d.loss_count;
      carry_pending_q <= next_d.carry_pending;
      carry_up_q      <= next_d.carry_up;
    end
  end

  // Count table. A count measured by the search or learned after a carry also becomes the one
  // that elements without a count of their own use. A learned count is written a cycle after
  // the vote, to keep the table's write enable off the vote path. The coarse code cannot move in
  // that cycle, because a vote that brings lock back does not carry.
  logic                  learn_q;
  logic [FineBits-1:0]   learned_q;
  logic                  count_write;
  logic [CoarseBits-1:0] write_element;
  logic [FineBits-1:0]   write_codes;

  assign count_write   = learn_q || count_valid;
  assign write_element = learn_q ? carry_element : count_element;
  assign write_codes   = learn_q ? learned_q : count_codes;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      learn_q   <= 1'b0;
      learned_q <= '0;
    end else begin
      learn_q   <= next_d.learn;
      learned_q <= next_d.learned;
    end
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      counts_q <= '0;
      recent_q <= CarryCodesDefault;
    end else if (count_write && write_codes != '0 && int'(write_element) < CoarseElements) begin
      counts_q[write_element] <= write_codes;
      recent_q                <= write_codes;
    end
  end

endmodule
