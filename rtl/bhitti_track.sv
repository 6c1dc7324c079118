`timescale 1ps / 1ps

// Tracking filter for run mode. Every controller cycle gives one detector decision, and each
// group of three (not overlapping) gives a majority vote that moves the fine code up on early
// and down on late, by a step that doubles after two moves the same way up to gear_max. Lock
// follows two reversals of the vote and is lost after four votes one way. Drift past a fine end
// carries into the coarse code, and votes that push past either end of the whole range set
// out_of_range.
module bhitti_track #(
  parameter int unsigned CarryFineCodes = 80
) (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       active,
  input  logic       early,
  input  logic [3:0] gear_max,
  input  logic [3:0] coarse,
  input  logic [6:0] fine,

  output logic       move,
  output logic [3:0] coarse_next,
  output logic [6:0] fine_next,
  output logic       lock,
  output logic       out_of_range,
  output logic [7:0] loss_count
);

  localparam int Carry        = int'(CarryFineCodes);
  localparam int FineMax      = 127;
  localparam int LossVotes    = 4;
  localparam int BlockedVotes = 4;

  logic [1:0] group_q;
  logic [1:0] early_q;
  logic       last_up_q;
  logic [2:0] run_q;
  logic [3:0] step_q;
  logic [1:0] reversals_q;
  logic [2:0] blocked_q;

  // Majority vote
  logic       vote;
  logic       vote_up;
  logic [1:0] early_total;

  assign early_total = early_q + {1'b0, early};
  assign vote        = active && group_q == 2'd2;
  assign vote_up     = early_total >= 2'd2;
  assign move        = vote;

  // Gear
  logic       same;
  logic       reversal;
  logic [2:0] run_d;
  logic [3:0] step_d;
  logic [3:0] gear_limit;
  logic [4:0] step_wanted;
  logic [1:0] reversals_d;

  assign same        = run_q != 3'd0 && vote_up == last_up_q && (early_total == 2'd3 || early_total == 2'd0);
  assign reversal    = run_q != 3'd0 && vote_up != last_up_q;
  assign run_d       = !same ? 3'd1 : (run_q == 3'd7 ? 3'd7 : run_q + 3'd1);
  assign gear_limit  = gear_max == 4'd0 ? 4'd1 : gear_max;
  assign step_wanted = !same ? 5'd1 : (run_q >= 3'd2 ? {step_q, 1'b0} : {1'b0, step_q});
  assign step_d      = step_wanted > {1'b0, gear_limit} ? gear_limit : step_wanted[3:0];
  assign reversals_d = reversal && reversals_q != 2'd2 ? reversals_q + 2'd1 : reversals_q;

  // Code arithmetic with coarse carry
  logic carry;
  logic blocked;
  logic clamped;

  always_comb begin
    int target;

    target      = vote_up ? int'(fine) + int'(step_d) : int'(fine) - int'(step_d);
    coarse_next = coarse;
    carry       = 1'b0;
    blocked     = 1'b0;

    clamped = 1'b0;
    if (step_d != 4'd1 && ((target > FineMax && coarse != 4'd15) || (target < 0 && coarse != 4'd0))) begin
      clamped = 1'b1;
      target  = target > FineMax ? FineMax : 0;
    end else if (target > FineMax) begin
      if (coarse == 4'd15) begin
        blocked = 1'b1;
        target  = FineMax;
      end else begin
        carry       = 1'b1;
        coarse_next = coarse + 4'd1;
        target      = target - Carry;
      end
    end else if (target < 0) begin
      if (coarse == 4'd0) begin
        blocked = 1'b1;
        target  = 0;
      end else begin
        carry       = 1'b1;
        coarse_next = coarse - 4'd1;
        target      = target + Carry;
      end
    end

    if (target > FineMax) target = FineMax;
    if (target < 0) target = 0;
    fine_next = 7'(target);
  end

  // Lock, loss and range
  logic out_of_range_d;

  assign out_of_range_d = blocked ? (out_of_range || blocked_q >= 3'(BlockedVotes - 1)) : 1'b0;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      group_q      <= 2'd0;
      early_q      <= 2'd0;
      last_up_q    <= 1'b0;
      run_q        <= 3'd0;
      step_q       <= 4'd1;
      reversals_q  <= 2'd0;
      blocked_q    <= 3'd0;
      lock         <= 1'b0;
      out_of_range <= 1'b0;
      loss_count   <= 8'd0;
    end else if (!active) begin
      group_q     <= 2'd0;
      early_q     <= 2'd0;
      last_up_q   <= 1'b0;
      run_q       <= 3'd0;
      step_q      <= 4'd1;
      reversals_q <= 2'd0;
      blocked_q   <= 3'd0;
      lock        <= 1'b0;
    end else if (!vote) begin
      group_q <= group_q + 2'd1;
      early_q <= early_total;
    end else begin
      group_q      <= 2'd0;
      early_q      <= 2'd0;
      last_up_q    <= vote_up;
      blocked_q    <= !blocked ? 3'd0 : (blocked_q == 3'd7 ? 3'd7 : blocked_q + 3'd1);
      out_of_range <= out_of_range_d;

      if (clamped) begin
        run_q  <= 3'd0;
        step_q <= 4'd1;
      end else if (carry) begin
        // Restart the gear and the settling count on the new coarse code
        run_q       <= 3'd0;
        step_q      <= 4'd1;
        reversals_q <= 2'd0;
        lock        <= 1'b0;
      end else begin
        run_q  <= run_d;
        step_q <= step_d;
        if (run_d >= 3'(LossVotes)) begin
          reversals_q <= 2'd0;
          lock        <= 1'b0;
          if (lock && loss_count != 8'hff) loss_count <= loss_count + 8'd1;
        end else begin
          reversals_q <= reversals_d;
          lock        <= (lock || reversals_d == 2'd2) && !out_of_range_d;
        end
      end
    end
  end

endmodule
