// Loop bench host: bhitti_ctrl under d_cosim, with the host writes of the preset
`timescale 1ps / 1ps

module loop_ctrl_wrap #(
  parameter int unsigned PresetCoarse = 0,
  parameter int unsigned PresetFine = 64,
  parameter int unsigned ResetPs = 1000,
  parameter int unsigned OverrideCycles = 1,
  parameter int unsigned HoldCycles = 6,
  parameter bit StartInLock = 1'b0,
  parameter int unsigned HostHalfPeriodPs = 5000,
  parameter bit HoldWrites = 1'b0
) (
  input clk_div,
  input early,
  output [14:0] coarse_therm,
  output [31:0] fine_word3,
  output [31:0] fine_word2,
  output [31:0] fine_word1,
  output [31:0] fine_word0,
  output gate_run,
  output gate_trial,
  output step_rst_n,
  output lock,
  output out_of_range,
  output logic finished
);

  logic rst_n = 1'b1;
  logic cfg_clk = 1'b0;
  logic cfg_rst_n = 1'b1;
  logic cfg_we = 1'b0;
  logic [2:0] cfg_addr = 3'd0;
  logic [15:0] cfg_wdata = 16'd0;
  logic [15:0] cfg_rdata;
  logic host_running = 1'b1;
  int unsigned held = 0;
  logic [126:0] fine_therm;
  integer trace;

  // The fine code leaves on four 32-bit ports with one spare bit on top. Under
  // ivlng, d_cosim passes only one 32-bit word of a wider port, and a width
  // that is not a whole number of words stalls the transient.
  assign {fine_word3, fine_word2, fine_word1, fine_word0} = {1'b0, fine_therm};

  bhitti_ctrl controller (
    .clk_div(clk_div), .rst_n(rst_n), .early(early),
    .coarse_therm(coarse_therm), .fine_therm(fine_therm),
    .gate_run(gate_run), .gate_trial(gate_trial), .step_rst_n(step_rst_n),
    .lock(lock), .out_of_range(out_of_range),
    .cfg_clk(cfg_clk), .cfg_rst_n(cfg_rst_n), .cfg_we(cfg_we),
    .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_rdata(cfg_rdata)
  );

  // The host clock stops once the preset is released, so it adds no
  // breakpoints to the rest of the transient.
  always begin
    #(HostHalfPeriodPs);
    if (host_running) cfg_clk = ~cfg_clk;
    else wait (host_running);
  end

  task automatic host_write(input logic [2:0] addr, input logic [15:0] data);
    @(negedge cfg_clk);
    cfg_addr = addr;
    // With HoldWrites every CTRL write carries hold, so a release resumes tracking on the
    // preset code without the verify trials
    cfg_wdata = (HoldWrites && addr == 3'd0) ? data | 16'h0008 : data;
    cfg_we = 1'b1;
    @(negedge cfg_clk);
    cfg_we = 1'b0;
  endtask

  function automatic int unsigned ones(input logic [126:0] bits);
    ones = 0;
    for (int i = 0; i < 127; i++) ones += (bits[i] === 1'b1);
  endfunction

  // Host sequence
  initial begin
    trace = $fopen("loop_trace.txt", "w");
    $fdisplay(trace, "preset %0d %0d", PresetCoarse, PresetFine);
    // A reset pulse that ends before the first clk_div edge, and the writes
    // then wait in the register block until the clk_div side takes them. The
    // resets start high so that their fall is an event for the asynchronous
    // resets.
    #1;
    rst_n = 1'b0;
    cfg_rst_n = 1'b0;
    #(ResetPs);
    cfg_rst_n = 1'b1;
    rst_n = 1'b1;
    if (StartInLock) begin
      host_running = 1'b0;
    end else begin
      repeat (2) @(posedge cfg_clk);

    host_write(3'd1, 16'((PresetFine << 4) | PresetCoarse));
    host_write(3'd0, 16'b101);

    // Release only once the override is in force and the coarse code has
    // stepped to the preset, because a release written while the first
    // transfer is in flight would merge with it, and the override moves the
    // coarse code one element a cycle. The bench reads the state inside the
    // controller to save the STATUS round trip.
    do @(posedge clk_div); while (controller.state != 3'd4 || controller.coarse != 4'(PresetCoarse));
    repeat (OverrideCycles) @(posedge clk_div);
    host_write(3'd0, 16'b001);
    $fdisplay(trace, "release %0t", $time);
    $fflush(trace);

      do @(posedge clk_div); while (controller.state == 3'd4);
      host_running = 1'b0;
    end
  end

  // Start in lock
  // The sequencer is forced to tracking at the preset code from time zero and the tracking
  // filter to lock, because the host path takes about twelve controller cycles to get there.
  // The host clock never runs, so the clk_div side keeps the register block's reset values
  // (enable high, no override) and no reference loss can be seen. The clk_div reset is held
  // released from the end of the reset pulse, which saves the two edges of its synchroniser.
  // The forces end on the first clk_div edge, and the vote is then preset to one early and one
  // late decision, so the detector decision at the next edge alone sets the move.
  localparam logic [3:0] StartCoarse = 4'(PresetCoarse);
  localparam logic [6:0] StartFine = 7'(PresetFine);
  localparam bhitti_common_pkg::state_t StartState = bhitti_common_pkg::Tracking;

  initial if (StartInLock) begin
    force controller.u_seq.state_q = StartState;
    force controller.u_seq.wait_q = 1'b1;
    force controller.u_seq.phase_q = 1'b0;
    force controller.u_seq.coarse_q = StartCoarse;
    force controller.u_seq.fine_q = StartFine;
    force controller.u_seq.run_off_q = 1'b0;
    force controller.u_seq.trial_copy_q = 1'b0;
    force controller.u_seq.trial_before_q = 1'b0;
    force controller.u_seq.gate_trial = 1'b0;
    force controller.u_seq.step_rst_n = 1'b0;
    force controller.u_seq.coarse_therm = 15'((16'd1 << StartCoarse) - 16'd1);
    force controller.u_seq.fine_therm = 127'((128'd1 << StartFine) - 128'd1);
    force controller.u_track.lock = 1'b1;
    force controller.u_track.reversals_q = 2'd2;
    force controller.u_track.run_q = 3'd1;
    force controller.u_track.step_q = 4'd1;
    force controller.u_track.group_q = 2'd0;
    force controller.u_track.early_q = 2'd0;

    #(ResetPs + 2);
    force controller.u_div_reset.rst_n = 1'b1;
    @(posedge clk_div);
    #1;
    release controller.u_seq.state_q;
    release controller.u_seq.wait_q;
    release controller.u_seq.phase_q;
    release controller.u_seq.coarse_q;
    release controller.u_seq.fine_q;
    release controller.u_seq.run_off_q;
    release controller.u_seq.trial_copy_q;
    release controller.u_seq.trial_before_q;
    release controller.u_seq.gate_trial;
    release controller.u_seq.step_rst_n;
    release controller.u_seq.coarse_therm;
    release controller.u_seq.fine_therm;
    release controller.u_track.lock;
    release controller.u_track.reversals_q;
    release controller.u_track.run_q;
    release controller.u_track.step_q;
    force controller.u_track.group_q = 2'd2;
    force controller.u_track.early_q = 2'd1;
    $fdisplay(trace, "release %0t", $time);
    $fflush(trace);
    #1;
    release controller.u_track.group_q;
    release controller.u_track.early_q;
  end

  // One trace line per controller cycle, and in a start in lock the code it leaves
  always @(posedge clk_div) begin
    $fdisplay(trace, "cycle %0t %0d %0d %b %b %b %0d", $time,
              ones(coarse_therm), ones(fine_therm), early, lock, out_of_range,
              controller.state);
    $fflush(trace);
    if (StartInLock) begin
      #2;
      $fdisplay(trace, "after %0t %0d %0d %b %b", $time,
                ones(coarse_therm), ones(fine_therm), lock, out_of_range);
      $fflush(trace);
    end
  end

  // The flag marks the falling clk_div edge after lock has held for HoldCycles
  // controller cycles. The transient no longer stops on it, because a stop on
  // either clk_div edge ended the run in a convergence message
  // (doc/notes/loop-stop-iterlim.md), so it only goes into the trace.
  logic held_enough = 1'b0;
  initial finished = 1'b0;

  always @(posedge clk_div) begin
    held <= lock ? held + 1 : 0;
    if (lock && held + 1 >= HoldCycles) held_enough <= 1'b1;
  end

  always @(negedge clk_div) begin
    if (held_enough && !finished) begin
      finished <= 1'b1;
      $fdisplay(trace, "finished %0t", $time);
      $fflush(trace);
    end
  end

endmodule
