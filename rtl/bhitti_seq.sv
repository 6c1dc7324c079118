`timescale 1ps / 1ps

// Start-up and acquisition sequencer of the controller. After reset it waits one controller
// cycle for the divider, then finds the coarse code and the fine code by binary search, one
// two-cycle trial per bit. A second fine search at the next coarse code up (or down, where the
// lock code is in the lower half of the fine range or the first side had no lock point) measures
// the fine codes of that element's step for the carry, and the found code goes to the tracking
// filter. A host override moves the coarse code one element a cycle, and a released code is
// checked with two bracketing trials before tracking resumes, unless hold is set. With enable
// low it parks in idle.
module bhitti_seq import bhitti_common_pkg::*; (
  input  logic                     clk_div,
  input  logic                     rst_n,
  input  logic                     early,

  input  logic                     enable,
  input  logic                     restart,
  input  logic                     hold,
  input  logic                     ref_lost,
  input  logic                     override_en,
  input  logic [CoarseBits-1:0]    override_coarse,
  input  logic [FineBits-1:0]      override_fine,
  input  logic [FineBits-1:0]      fine_offset,

  input  logic                     track_move,
  input  logic [1:0][CoarseBits-1:0] track_coarse,
  input  logic [1:0][FineBits-1:0] track_fine,

  output state_t                   state,
  output logic                     tracking,
  output logic                     leave_tracking,
  output logic                     first_run,
  output logic [CoarseBits-1:0]    coarse,
  output logic [FineBits-1:0]      fine,
  output logic                     count_valid,
  output logic [CoarseBits-1:0]    count_element,
  output logic [FineBits-1:0]      count_codes,
  output logic [14:0]              coarse_therm,
  output logic [126:0]             fine_therm,
  output logic                     gate_run,
  output logic                     gate_trial,
  output logic                     step_rst_n
);

  localparam logic [FineBits-1:0] VerifyMargin = 7'd8;

  // Searches start from the middle of each code
  localparam logic [2:0]            CoarseTopBit = 3'(CoarseBits - 1);
  localparam logic [2:0]            FineTopBit   = 3'(FineBits - 1);
  localparam logic [CoarseBits-1:0] CoarseStart  = 4'(1) << CoarseTopBit;
  localparam logic [FineBits-1:0]   FineStart    = 7'(1) << FineTopBit;

  typedef struct packed {
    state_t                state;
    logic                  phase;
    logic [2:0]            bit_index;
    logic                  upper;
    logic [CoarseBits-1:0] coarse;
    logic [FineBits-1:0]   fine;
    logic [FineBits-1:0]   saved_fine;
    logic                  other_side;
    logic                  count_valid;
    logic [FineBits-1:0]   count_codes;
    logic [14:0]           coarse_therm;
    logic [126:0]          fine_therm;
    logic                  run_off;
    logic                  gate_trial;
    logic                  step_rst_n;
  } sequence_t;

  state_t                state_q;
  logic                  wait_q;
  logic                  phase_q;
  logic [2:0]            bit_q;
  logic                  upper_q;
  logic [CoarseBits-1:0] coarse_q;
  logic [FineBits-1:0]   fine_q;
  logic [FineBits-1:0]   saved_fine_q;
  logic                  other_side_q;
  logic                  run_off_q;
  logic                  trial_before_q;
  // Own copy of gate_trial for first_run, so the port's flop drives the port alone and needs no
  // buffer in front of the launch deadline. It resets high so that synthesis does not merge it
  // with gate_trial; first_run also needs Tracking, which is never reached right after reset.
  logic                  trial_copy_q;
  logic                  wait_d;
  sequence_t             next [2];
  sequence_t             next_d;

  // Successive approximation
  logic [FineBits-1:0]   mask, next_mask;
  logic [CoarseBits-1:0] next_coarse_bit;

  assign mask            = 7'd1 << bit_q;
  assign next_mask       = mask >> 1;
  assign next_coarse_bit = next_mask[3:0];

  assign wait_d = wait_q || state_q == Reset;

  // Count search sides. The searched coarse code is the found one plus or minus one, and the
  // element measured is the lower of the two codes.
  logic [CoarseBits-1:0] found_coarse;
  logic                  has_other_side;

  assign found_coarse   = upper_q ? coarse_q - 4'd1 : coarse_q + 4'd1;
  assign has_other_side = !other_side_q && (upper_q ? found_coarse != '0 : found_coarse != CoarseMax);

  // Override steps
  logic [CoarseBits-1:0] coarse_toward;

  assign coarse_toward = override_coarse > coarse_q ? coarse_q + 4'd1 :
                         override_coarse < coarse_q ? coarse_q - 4'd1 : coarse_q;

  // Requests that end tracking. With hold set a lost reference keeps tracking on the same code,
  // and the filter starts over.
  logic lost_restart;
  logic search_request;

  assign lost_restart   = ref_lost && !(hold && state_q == Tracking);
  assign search_request = restart || lost_restart;
  assign leave_tracking = state_q == Tracking && (override_en || !enable || search_request);

  // The detector decision arrives late in the cycle, so both answers are worked out from the
  // registered state and the decision only selects between them in front of the registers.
  for (genvar answer = 0; answer < 2; answer++) begin : g_answer
    localparam logic Early = 1'(answer);

    logic [CoarseBits-1:0] kept_coarse;
    logic [FineBits-1:0]   kept_fine;
    logic [CoarseBits-1:0] tracked_coarse;
    logic [FineBits-1:0]   tracked_fine;

    assign kept_coarse    = Early ? coarse_q : coarse_q & ~mask[3:0];
    assign kept_fine      = Early ? fine_q : fine_q & ~mask;
    assign tracked_coarse = track_coarse[answer];
    assign tracked_fine   = track_fine[answer];

    // Next state
    state_t                state_d;
    logic                  phase_d;
    logic [2:0]            bit_d;
    logic                  upper_d;
    logic [CoarseBits-1:0] coarse_d;
    logic [FineBits-1:0]   fine_d;
    logic [FineBits-1:0]   saved_fine_d;
    logic                  other_side_d;
    logic                  count_valid_d;
    logic [FineBits-1:0]   count_codes_d;
    logic                  start_search;
    logic                  trial_d;

    // Neighbour search result. A code at the end of the range toward the found code means the
    // lock point lies outside the fine range there.
    logic                neighbour_inside;
    logic [FineBits-1:0] neighbour_codes;
    logic                go_up;

    assign neighbour_inside = upper_q ? kept_fine != '0 && kept_fine < saved_fine_q
                                      : kept_fine != FineMax && kept_fine > saved_fine_q;
    assign neighbour_codes  = upper_q ? saved_fine_q - kept_fine : kept_fine - saved_fine_q;
    assign go_up            = coarse_q != CoarseMax && (kept_fine[FineBits-1] || coarse_q == '0);

    always_comb begin
      state_d       = state_q;
      phase_d       = phase_q;
      bit_d         = bit_q;
      upper_d       = upper_q;
      coarse_d      = coarse_q;
      fine_d        = fine_q;
      saved_fine_d  = state_q == Override ? fine_q : saved_fine_q;
      other_side_d  = other_side_q;
      count_valid_d = 1'b0;
      count_codes_d = neighbour_codes;
      start_search  = 1'b0;

      if (state_q == Reset && !wait_q) begin
        // wait one cycle for the divider
      end else if (override_en) begin
        state_d  = Override;
        coarse_d = coarse_toward;
        fine_d   = override_fine;
      end else if (!enable) begin
        state_d = Idle;
      end else if (search_request || state_q == Reset || state_q == Idle) begin
        start_search = 1'b1;
      end else begin
        case (state_q)
          CoarseSearch: begin
            phase_d = !phase_q;
            if (phase_q) begin
              coarse_d = kept_coarse | next_coarse_bit;
              bit_d    = bit_q - 3'd1;
              if (bit_q == 3'd0) begin
                state_d = FineSearch;
                fine_d  = FineStart;
                bit_d   = FineTopBit;
              end
            end
          end

          FineSearch: begin
            phase_d = !phase_q;
            if (phase_q) begin
              fine_d = kept_fine | next_mask;
              bit_d  = bit_q - 3'd1;
              if (bit_q == 3'd0) begin
                state_d      = CountSearch;
                upper_d      = go_up;
                other_side_d = 1'b0;
                saved_fine_d = kept_fine;
                coarse_d     = go_up ? coarse_q + 4'd1 : coarse_q - 4'd1;
                fine_d       = FineStart;
                bit_d        = FineTopBit;
              end
            end
          end

          // Same trials as the fine search. Where the first side has no lock point in the fine
          // range the other side is tried, and where neither has, tracking starts without a count.
          CountSearch: begin
            phase_d = !phase_q;
            if (phase_q) begin
              fine_d = kept_fine | next_mask;
              bit_d  = bit_q - 3'd1;
              if (bit_q == 3'd0) begin
                if (!neighbour_inside && has_other_side) begin
                  upper_d      = !upper_q;
                  other_side_d = 1'b1;
                  coarse_d     = upper_q ? found_coarse - 4'd1 : found_coarse + 4'd1;
                  fine_d       = FineStart;
                  bit_d        = FineTopBit;
                end else begin
                  state_d       = Tracking;
                  count_valid_d = neighbour_inside;
                  coarse_d      = found_coarse;
                  fine_d        = saved_fine_q;
                end
              end
            end
          end

          Tracking: begin
            if (track_move) begin
              coarse_d = tracked_coarse;
              fine_d   = tracked_fine;
            end
          end

          Override: begin
            if (hold) begin
              state_d = Tracking;
            end else begin
              state_d = Verify;
              phase_d = 1'b0;
              upper_d = 1'b0;
              fine_d  = fine_q < VerifyMargin ? 7'd0 : fine_q - VerifyMargin;
            end
          end

          // The restored code must read early at fine-8 and late at fine+8, otherwise it may sit
          // on a second period or below the line's reach, so we search again from scratch.
          Verify: begin
            phase_d = !phase_q;
            if (phase_q) begin
              if (!upper_q && Early) begin
                upper_d = 1'b1;
                fine_d  = saved_fine_q > FineMax - VerifyMargin ? FineMax : saved_fine_q + VerifyMargin;
              end else if (upper_q && !Early) begin
                state_d = Tracking;
                fine_d  = saved_fine_q;
              end else begin
                start_search = 1'b1;
              end
            end
          end

          default: state_d = Reset;
        endcase
      end

      if (start_search) begin
        state_d  = CoarseSearch;
        phase_d  = 1'b0;
        bit_d    = CoarseTopBit;
        coarse_d = CoarseStart;
        fine_d   = fine_offset;
      end
    end

    assign trial_d = state_d == CoarseSearch || state_d == FineSearch || state_d == CountSearch ||
                     state_d == Verify;

    // Line controls
    logic [14:0]  coarse_therm_d;
    logic [126:0] fine_therm_d;

    bhitti_therm #(.CodeBits(CoarseBits), .Width(15)) u_coarse_therm (
      .code  (coarse_d),
      .therm (coarse_therm_d)
    );

    bhitti_therm #(.CodeBits(FineBits), .Width(127)) u_fine_therm (
      .code  (fine_d),
      .therm (fine_therm_d)
    );

    assign next[answer] = {state_d, phase_d, bit_d, upper_d, coarse_d, fine_d, saved_fine_d,
                           other_side_d, count_valid_d, count_codes_d, coarse_therm_d, fine_therm_d,
                           trial_d, trial_d, trial_d && phase_d};
  end

  bhitti_pick #(.Width($bits(sequence_t))) u_pick (
    .select (early),
    .low    (next[0]),
    .high   (next[1]),
    .picked (next_d)
  );

  // Line controls from flops
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      state_q        <= Reset;
      wait_q         <= 1'b0;
      phase_q        <= 1'b0;
      bit_q          <= 3'd0;
      upper_q        <= 1'b0;
      coarse_q       <= 4'd0;
      fine_q         <= 7'd0;
      saved_fine_q   <= 7'd0;
      other_side_q   <= 1'b0;
      count_valid    <= 1'b0;
      count_element  <= '0;
      count_codes    <= '0;
      run_off_q      <= 1'b0;
      trial_copy_q   <= 1'b1;
      trial_before_q <= 1'b0;
      coarse_therm   <= '0;
      fine_therm     <= '0;
      gate_trial     <= 1'b0;
      step_rst_n     <= 1'b0;
    end else begin
      state_q        <= next_d.state;
      wait_q         <= wait_d;
      phase_q        <= next_d.phase;
      bit_q          <= next_d.bit_index;
      upper_q        <= next_d.upper;
      coarse_q       <= next_d.coarse;
      fine_q         <= next_d.fine;
      saved_fine_q   <= next_d.saved_fine;
      other_side_q   <= next_d.other_side;
      count_valid    <= next_d.count_valid;
      count_element  <= upper_q ? found_coarse : coarse_q;
      count_codes    <= next_d.count_codes;
      run_off_q      <= next_d.run_off;
      trial_copy_q   <= next_d.gate_trial;
      trial_before_q <= trial_copy_q;
      coarse_therm   <= next_d.coarse_therm;
      fine_therm     <= next_d.fine_therm;
      gate_trial     <= next_d.gate_trial;
      step_rst_n     <= next_d.step_rst_n;
    end
  end

  // A set flop is 0.3 ns slower to the port at the slow corner than a reset flop and an
  // inverter, so gate_run is kept inverted. It has its own pick bit so that synthesis does
  // not merge its flop with gate_trial, whose complement it always is.
  assign gate_run = !run_off_q;

  // The first run decision after a trial comes from a line that has just carried the step, and
  // it reads late, so the tracking filter drops it
  assign first_run = state_q == Tracking && trial_before_q;

  assign state    = state_q;
  assign tracking = state_q == Tracking;
  assign coarse   = coarse_q;
  assign fine     = fine_q;

endmodule
