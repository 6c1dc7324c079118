`timescale 1ps / 1ps

// Bhitti-Line loop controller. It runs on clk_div, acquires the line code by coarse and fine
// binary search over detector trials, then tracks the fine code with a majority-vote filter that
// reports lock, loss of lock and out of range. A host register block on cfg_clk gives override,
// configuration and readback, and latches a stopped reference for the clk_div side. Lock is
// held low on the port while that latch is set, since the filter's lock freezes with clk_div.
// A coarse carry moves fine by the count of codes that the acquisition measured (or an earlier
// carry learned) for the element that changes, since the elements' steps differ.
module bhitti_ctrl import bhitti_common_pkg::*; (
  input  logic         clk_div,
  input  logic         rst_n,
  input  logic         early,
  output logic [14:0]  coarse_therm,
  output logic [126:0] fine_therm,
  output logic         gate_run,
  output logic         gate_trial,
  output logic         step_rst_n,
  output logic         lock,
  output logic         out_of_range,
  input  logic         cfg_clk,
  input  logic         cfg_rst_n,
  input  logic         cfg_we,
  input  logic [2:0]   cfg_addr,
  input  logic [15:0]  cfg_wdata,
  output logic [15:0]  cfg_rdata
);

  // Resets
  logic div_rst_n;
  logic host_rst_n;

  bhitti_reset_sync u_div_reset (
    .clk      (clk_div),
    .rst_n_in (rst_n),
    .rst_n    (div_rst_n)
  );

  bhitti_reset_sync u_host_reset (
    .clk      (cfg_clk),
    .rst_n_in (cfg_rst_n),
    .rst_n    (host_rst_n)
  );

  // Registers
  state_t state;

  logic                  enable;
  logic                  restart;
  logic                  hold;
  logic                  clear_loss;
  logic                  ref_lost;
  logic                  lost_latch;
  logic                  track_lock;
  logic                  override_en;
  logic [CoarseBits-1:0] override_coarse;
  logic [FineBits-1:0]   override_fine;
  logic [FineBits-1:0]   fine_offset;
  logic [3:0]            gear_max;
  logic [7:0]            loss_count;
  logic [CoarseBits-1:0] coarse;
  logic [FineBits-1:0]   fine;

  bhitti_regs u_regs (
    .cfg_clk         (cfg_clk),
    .cfg_rst_n       (host_rst_n),
    .cfg_we          (cfg_we),
    .cfg_addr        (cfg_addr),
    .cfg_wdata       (cfg_wdata),
    .cfg_rdata       (cfg_rdata),
    .lost_latch      (lost_latch),
    .clk_div         (clk_div),
    .rst_n           (div_rst_n),
    .enable          (enable),
    .restart         (restart),
    .hold            (hold),
    .clear_loss      (clear_loss),
    .ref_lost        (ref_lost),
    .override_en     (override_en),
    .override_coarse (override_coarse),
    .override_fine   (override_fine),
    .fine_offset     (fine_offset),
    .gear_max        (gear_max),
    .lock            (track_lock),
    .out_of_range    (out_of_range),
    .loss_count      (loss_count),
    .state           (state),
    .coarse          (coarse),
    .fine            (fine)
  );

  // Sequencer and tracking filter. The detector output is read without a synchroniser because
  // it settles at reference edge 3, five reference cycles before the clk_div edge that reads it.
  logic                       tracking;
  logic                       leave_tracking;
  logic                       first_run;
  logic                       track_move;
  logic [1:0][CoarseBits-1:0] track_coarse;
  logic [1:0][FineBits-1:0]   track_fine;
  logic                       count_valid;
  logic [CoarseBits-1:0]      count_element;
  logic [FineBits-1:0]        count_codes;

  bhitti_seq u_seq (
    .clk_div         (clk_div),
    .rst_n           (div_rst_n),
    .early           (early),
    .enable          (enable),
    .restart         (restart),
    .hold            (hold),
    .ref_lost        (ref_lost),
    .override_en     (override_en),
    .override_coarse (override_coarse),
    .override_fine   (override_fine),
    .fine_offset     (fine_offset),
    .track_move      (track_move),
    .track_coarse    (track_coarse),
    .track_fine      (track_fine),
    .state           (state),
    .tracking        (tracking),
    .leave_tracking  (leave_tracking),
    .first_run       (first_run),
    .coarse          (coarse),
    .fine            (fine),
    .count_valid     (count_valid),
    .count_element   (count_element),
    .count_codes     (count_codes),
    .coarse_therm    (coarse_therm),
    .fine_therm      (fine_therm),
    .gate_run        (gate_run),
    .gate_trial      (gate_trial),
    .step_rst_n      (step_rst_n)
  );

  bhitti_track u_track (
    .clk_div       (clk_div),
    .rst_n         (div_rst_n),
    .active        (tracking),
    .leave         (leave_tracking),
    .skip          (first_run),
    .ref_lost      (ref_lost),
    .clear_loss    (clear_loss),
    .early         (early),
    .gear_max      (gear_max),
    .coarse        (coarse),
    .fine          (fine),
    .count_valid   (count_valid),
    .count_element (count_element),
    .count_codes   (count_codes),
    .move          (track_move),
    .coarse_next   (track_coarse),
    .fine_next     (track_fine),
    .lock          (track_lock),
    .out_of_range  (out_of_range),
    .loss_count    (loss_count)
  );

  // Lock port
  assign lock = track_lock && !lost_latch;

endmodule
