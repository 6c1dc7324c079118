`timescale 1ps / 1ps

// Start-up and acquisition sequencer of the controller. After reset it waits two controller
// cycles for the divider, then finds the coarse code and the fine code by binary search, one
// two-cycle trial per bit, and hands the code over to the tracking filter. It also applies the
// host's override, checks the released code with two bracketing trials, and parks in idle.
module bhitti_seq (
  input  logic         clk_div,
  input  logic         rst_n,
  input  logic         early,

  input  logic         enable,
  input  logic         restart,
  input  logic         override_en,
  input  logic [3:0]   override_coarse,
  input  logic [6:0]   override_fine,
  input  logic [6:0]   fine_offset,

  input  logic         track_move,
  input  logic [3:0]   track_coarse,
  input  logic [6:0]   track_fine,

  output logic [2:0]   state,
  output logic [3:0]   coarse,
  output logic [6:0]   fine,
  output logic [14:0]  coarse_therm,
  output logic [126:0] fine_therm,
  output logic         gate_run,
  output logic         gate_trial,
  output logic         step_rst_n
);

  typedef enum logic [2:0] {
    Reset        = 3'd0,
    CoarseSearch = 3'd1,
    FineSearch   = 3'd2,
    Tracking     = 3'd3,
    Override     = 3'd4,
    Verify       = 3'd5,
    Idle         = 3'd6
  } state_t;

  localparam logic [6:0] VerifyMargin = 7'd8;

  state_t     state_q, state_d;
  logic       wait_q, wait_d;
  logic       phase_q, phase_d;
  logic [2:0] bit_q, bit_d;
  logic       upper_q, upper_d;
  logic [3:0] coarse_q, coarse_d;
  logic [6:0] fine_q, fine_d;
  logic [6:0] saved_fine_q, saved_fine_d;
  logic       start_search;
  logic       trial_d;

  // Successive approximation
  logic [6:0] mask, next_mask;
  logic [3:0] next_coarse_bit;
  logic [3:0] kept_coarse;
  logic [6:0] kept_fine;

  assign mask            = 7'd1 << bit_q;
  assign next_mask       = mask >> 1;
  assign next_coarse_bit = next_mask[3:0];
  assign kept_coarse     = early ? coarse_q : coarse_q & ~mask[3:0];
  assign kept_fine       = early ? fine_q : fine_q & ~mask;

  // Next state
  always_comb begin
    state_d      = state_q;
    wait_d       = wait_q;
    phase_d      = phase_q;
    bit_d        = bit_q;
    upper_d      = upper_q;
    coarse_d     = coarse_q;
    fine_d       = fine_q;
    saved_fine_d = saved_fine_q;
    start_search = 1'b0;

    if (state_q == Reset && !wait_q) begin
      wait_d = 1'b1;
    end else if (override_en) begin
      state_d  = Override;
      coarse_d = override_coarse;
      fine_d   = override_fine;
    end else if (!enable) begin
      state_d = Idle;
    end else if (restart || state_q == Reset || state_q == Idle) begin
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
              fine_d  = 7'd64;
              bit_d   = 3'd6;
            end
          end
        end

        FineSearch: begin
          phase_d = !phase_q;
          if (phase_q) begin
            fine_d = kept_fine | next_mask;
            bit_d  = bit_q - 3'd1;
            if (bit_q == 3'd0) state_d = Tracking;
          end
        end

        Tracking: begin
          if (track_move) begin
            coarse_d = track_coarse;
            fine_d   = track_fine;
          end
        end

        Override: begin
          state_d      = Verify;
          phase_d      = 1'b0;
          upper_d      = 1'b0;
          saved_fine_d = fine_q;
          fine_d       = fine_q < VerifyMargin ? 7'd0 : fine_q - VerifyMargin;
        end

        // The restored code must read early at fine-8 and late at fine+8, otherwise it may sit
        // on a second period or below the line's reach, so we search again from scratch.
        Verify: begin
          phase_d = !phase_q;
          if (phase_q) begin
            if (!upper_q && early) begin
              upper_d = 1'b1;
              fine_d  = saved_fine_q > 7'd127 - VerifyMargin ? 7'd127 : saved_fine_q + VerifyMargin;
            end else if (upper_q && !early) begin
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
      bit_d    = 3'd3;
      coarse_d = 4'd8;
      fine_d   = fine_offset;
    end
  end

  assign trial_d = state_d == CoarseSearch || state_d == FineSearch || state_d == Verify;

  // Line controls from flops
  logic [14:0]  coarse_therm_d;
  logic [126:0] fine_therm_d;

  bhitti_therm #(.CodeBits(4), .Width(15)) u_coarse_therm (
    .code  (coarse_d),
    .therm (coarse_therm_d)
  );

  bhitti_therm #(.CodeBits(7), .Width(127)) u_fine_therm (
    .code  (fine_d),
    .therm (fine_therm_d)
  );

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= Reset;
      wait_q       <= 1'b0;
      phase_q      <= 1'b0;
      bit_q        <= 3'd0;
      upper_q      <= 1'b0;
      coarse_q     <= 4'd0;
      fine_q       <= 7'd0;
      saved_fine_q <= 7'd0;
      coarse_therm <= '0;
      fine_therm   <= '0;
      gate_run     <= 1'b1;
      gate_trial   <= 1'b0;
      step_rst_n   <= 1'b0;
    end else begin
      state_q      <= state_d;
      wait_q       <= wait_d;
      phase_q      <= phase_d;
      bit_q        <= bit_d;
      upper_q      <= upper_d;
      coarse_q     <= coarse_d;
      fine_q       <= fine_d;
      saved_fine_q <= saved_fine_d;
      coarse_therm <= coarse_therm_d;
      fine_therm   <= fine_therm_d;
      gate_run     <= !trial_d;
      gate_trial   <= trial_d;
      step_rst_n   <= trial_d && phase_d;
    end
  end

  assign state  = state_q;
  assign coarse = coarse_q;
  assign fine   = fine_q;

endmodule
