`timescale 1ns / 1ps

// Directed test of search, tracking, override and registers against a threshold line
module tb_loop;
  import bhitti_common_pkg::*;

  // Behavioural line: delay = base + coarse * coarse_step + fine * fine_step
  real base_ps        = 520.0;
  real coarse_step_ps = 100.0;
  real fine_step_ps   = 1.6;
  real period_ps      = 1250.0;
  real noise_ps       = 0.0;

  logic         ref_clk = 1'b0;
  logic         clk_div = 1'b0;
  logic         cfg_clk = 1'b0;
  logic         rst_n = 1'b0;
  logic         cfg_rst_n = 1'b0;
  logic         early = 1'b0;
  logic         cfg_we = 1'b0;
  logic [2:0]   cfg_addr = 3'd0;
  logic [15:0]  cfg_wdata = 16'd0;
  logic [14:0]  coarse_therm;
  logic [126:0] fine_therm;
  logic         gate_run;
  logic         gate_trial;
  logic         step_rst_n;
  logic         lock;
  logic         out_of_range;
  logic [15:0]  cfg_rdata;

  bhitti_ctrl dut (.*);

  int failures = 0;
  int seed = 7;
  bit ref_running = 1'b1;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
  endtask

  // Continuous checks count once each, to keep the log short
  bit [3:0] reported = '0;

  task automatic fail_once(input int kind, input string what);
    if (!reported[kind]) fail(what);
    reported[kind] = 1'b1;
  endtask

  // Reference, divider and detector
  int ref_count = 0;

  always #0.625 if (ref_running) ref_clk = !ref_clk;
  bit cfg_running = 1'b1;

  always #9.1 if (cfg_running) cfg_clk = !cfg_clk;

  function automatic int coarse_code();
    return $countones(coarse_therm);
  endfunction

  function automatic int fine_code();
    return $countones(fine_therm);
  endfunction

  function automatic real line_delay(input int coarse, input int fine);
    return base_ps + coarse * coarse_step_ps + fine * fine_step_ps;
  endfunction

  // Step flop A launches at reference edge 2 and B clocks the detector at edge 3 in a trial,
  // while in run the copy passes the sample edge 3. A trial whose line was not emptied first
  // sees the old step already at the far end and reads early. The first run decision after a
  // trial reads late, as in the transistor loop, where the line has just carried the step.
  logic step_a = 1'b0;
  logic step_b = 1'b0;
  logic line_empty = 1'b0;
  logic trial_before = 1'b0;

  always @(posedge ref_clk) begin
    real noise;
    logic early_line;

    if (ref_count == 0) clk_div = 1'b1;
    if (ref_count == 4) clk_div = 1'b0;

    noise      = noise_ps * (($random(seed) % 1001) / 1000.0);
    early_line = line_delay(coarse_code(), fine_code()) + noise < period_ps;

    if (!step_rst_n) begin
      step_a = 1'b0;
      step_b = 1'b0;
    end else if (ref_count == 2) begin
      line_empty = !step_a;
      step_a     = 1'b1;
    end else if (ref_count == 3) begin
      if (gate_trial && step_a && !step_b) early <= line_empty ? early_line : 1'b1;
      step_b = step_a;
    end

    if (ref_count == 3 && gate_run) early <= trial_before ? 1'b0 : early_line;
    if (ref_count == 7) trial_before = gate_trial;
    ref_count = (ref_count + 1) % 8;
  end

  // Expected search result
  function automatic int expected_coarse(input int offset);
    int found = 0;
    for (int c = 0; c < 16; c++) if (line_delay(c, offset) < period_ps) found = c;
    return found;
  endfunction

  function automatic int expected_fine(input int coarse);
    int found = 0;
    for (int f = 0; f < 128; f++) if (line_delay(coarse, f) < period_ps) found = f;
    return found;
  endfunction

  // Host access
  task automatic write_reg(input logic [2:0] addr, input logic [15:0] data);
    @(negedge cfg_clk);
    cfg_we    = 1'b1;
    cfg_addr  = addr;
    cfg_wdata = data;
    @(negedge cfg_clk);
    cfg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] addr, output logic [15:0] data);
    @(negedge cfg_clk);
    cfg_addr = addr;
    #1 data = cfg_rdata;
  endtask

  // Waits
  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk_div);
  endtask

  task automatic wait_state(input int state, input int limit, input string what);
    int cycles = 0;
    while (dut.state != 3'(state) && cycles < limit) begin
      @(posedge clk_div);
      cycles++;
    end
    if (dut.state != 3'(state)) fail($sformatf("%s: state %0d not reached in %0d cycles", what, state, limit));
  endtask

  task automatic wait_lock(input int limit, input string what, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(posedge clk_div);
      cycles++;
    end
    if (!lock) fail($sformatf("%s: no lock in %0d controller cycles", what, limit));
  endtask

  task automatic wait_unlock(input int limit, input string what);
    int cycles = 0;
    while (lock && cycles < limit) begin
      @(posedge clk_div);
      cycles++;
    end
    if (lock) fail($sformatf("%s: lock never dropped", what));
  endtask

  // Lock must hold with the fine code next to the threshold
  task automatic check_locked(input string what, input int hold_cycles);
    int target_coarse;
    int target_fine;
    target_coarse = coarse_code();
    target_fine   = expected_fine(target_coarse);
    for (int i = 0; i < hold_cycles; i++) begin
      @(posedge clk_div);
      if (!lock) begin
        fail($sformatf("%s: lock dropped", what));
        break;
      end
      if (fine_code() < target_fine - 2 || fine_code() > target_fine + 3) begin
        fail($sformatf("%s: fine %0d away from threshold %0d", what, fine_code(), target_fine));
        break;
      end
    end
    if (out_of_range) fail($sformatf("%s: out_of_range set in lock", what));
  endtask

  // Search from reset: check the code on entry to tracking
  task automatic check_search(input string what);
    int want_coarse;
    int want_fine;
    wait_state(CoarseSearch, 10, what);
    want_coarse = expected_coarse(22);
    want_fine   = expected_fine(want_coarse);
    wait_state(Tracking, 70, what);
    @(negedge clk_div);
    if (coarse_code() != want_coarse || fine_code() != want_fine)
      fail($sformatf("%s: search gave %0d/%0d, expected %0d/%0d", what, coarse_code(), fine_code(),
                     want_coarse, want_fine));
  endtask

  // Step sizes taken by the tracking filter, from the code outputs
  int controller_cycles = 0;
  int largest_step = 0;
  int previous_coarse = 0;
  int previous_fine = 0;
  logic previous_run = 1'b0;
  logic previous_trial = 1'b0;
  int since_trial = 0;

  always @(negedge clk_div) begin
    int step;
    bit moved;
    controller_cycles++;
    step  = fine_code() > previous_fine ? fine_code() - previous_fine : previous_fine - fine_code();
    moved = step != 0 || coarse_code() != previous_coarse;
    if (dut.state == Tracking && coarse_code() == previous_coarse && step != 0) begin
      if (step != 1 && step != 2 && step != 4 && step != 8)
        fail($sformatf("tracking moved the fine code by %0d", step));
      if (step > largest_step) largest_step = step;
    end

    // Lock and out_of_range belong to tracking alone
    if (rst_n && lock && dut.state != Tracking) fail_once(0, $sformatf("lock high in state %0d", dut.state));
    if (rst_n && out_of_range && dut.state != Tracking)
      fail_once(1, $sformatf("out_of_range high in state %0d", dut.state));

    // While the line runs, coarse moves by one element at most
    if (rst_n && gate_run && previous_run && (coarse_code() > previous_coarse + 1 || coarse_code() + 1 < previous_coarse))
      fail_once(2, $sformatf("coarse moved from %0d to %0d in run mode", previous_coarse, coarse_code()));

    // The first vote after a trial leaves out the first run decision, so the code holds for
    // three cycles after the one that enters tracking
    since_trial = dut.state != Tracking ? 0 : previous_trial ? 1 : since_trial == 0 ? 0 : since_trial + 1;
    if (since_trial >= 2 && since_trial <= 4 && moved)
      fail_once(3, $sformatf("tracking moved %0d cycles after a trial", since_trial - 1));

    previous_coarse = coarse_code();
    previous_fine   = fine_code();
    previous_run    = gate_run;
    previous_trial  = gate_trial;
  end

  // The carry must keep the line delay within a code of one code past the fine end, by the
  // count the search measured
  task automatic drift(input int direction);
    int start_coarse;
    int before_fine;
    real miss;
    int cycles;
    start_coarse = coarse_code();
    before_fine  = fine_code();
    for (int i = 0; i < 3000 && coarse_code() == start_coarse; i++) begin
      before_fine = fine_code();
      period_ps   = period_ps + direction * 0.1;
      @(negedge clk_div);
    end
    if (coarse_code() != start_coarse + direction) begin
      fail($sformatf("drift %0d: no coarse carry", direction));
      return;
    end
    miss = (line_delay(coarse_code(), fine_code()) - line_delay(start_coarse, before_fine)) / fine_step_ps -
           direction;
    if (miss > 1.0 || miss < -1.0)
      fail($sformatf("drift %0d: fine went from %0d to %0d, %0.2f codes off", direction, before_fine,
                     fine_code(), miss));
    if (lock) fail($sformatf("drift %0d: lock still high after the carry", direction));
    $display("drift %0d: carry from %0d/%0d to %0d/%0d at a period of %0.1f ps", direction,
             start_coarse, before_fine, coarse_code(), fine_code(), period_ps);
    wait_lock(60, "drift", cycles);
    check_locked("drift", 60);
  endtask

  int cycles;
  logic [15:0] data;
  int loss_before;

  // Override codes arrive one coarse element a cycle
  task automatic wait_code(input int coarse, input int fine, input int limit, input string what);
    int cycles = 0;
    while ((coarse_code() != coarse || fine_code() != fine) && cycles < limit) begin
      @(negedge clk_div);
      cycles++;
    end
    if (coarse_code() != coarse || fine_code() != fine)
      fail($sformatf("%s: code %0d/%0d, not %0d/%0d", what, coarse_code(), fine_code(), coarse, fine));
  endtask

  // Reset of clk_div alone, then the host fields must arrive again
  task automatic reset_controller();
    @(negedge clk_div) rst_n = 1'b0;
    wait_cycles(3);
    @(negedge clk_div) rst_n = 1'b1;
    wait_cycles(20);
  endtask

  // Reference stopped long enough for the heartbeat timeout, back at a new period
  task automatic stop_reference(input real new_period_ps);
    logic [15:0] status;
    int          cycles;
    if (!lock) fail("stop: not in lock before the stop");
    ref_running = 1'b0;
    repeat (300) @(posedge cfg_clk);
    read_reg(3'd3, status);
    if (status[13] || status[0]) fail($sformatf("stop: STATUS reads %h with the reference stopped", status));
    period_ps   = new_period_ps;
    ref_running = 1'b1;
    if (lock) fail("stop: lock port high as the reference returns");
    cycles = 0;
    while (dut.u_track.lock && cycles < 4) begin
      @(negedge clk_div);
      cycles++;
    end
    if (dut.u_track.lock) fail("stop: the filter still locked four controller cycles after the return");
    if (dut.loss_count != loss_before + 1) fail("stop: loss not counted");
  endtask


  initial begin
    // Typical case from reset
    #20 rst_n = 1'b1;
    cfg_rst_n = 1'b1;
    controller_cycles = 0;
    check_search("typical search");
    wait_lock(100, "typical", cycles);
    $display("typical: lock %0d controller cycles after reset at %0d/%0d", controller_cycles,
             coarse_code(), fine_code());
    check_locked("typical", 60);

    // Registers
    read_reg(3'd0, data);
    if (data != 16'h0001) fail($sformatf("CTRL reads %h", data));
    read_reg(3'd2, data);
    if (data != 16'h0816) fail($sformatf("CONFIG reads %h", data));
    read_reg(3'd3, data);
    if (data[0] != 1'b1 || data[1] != 1'b0 || data[12:10] != Tracking || data[13] != 1'b1)
      fail($sformatf("STATUS reads %h in lock", data));
    read_reg(3'd4, data);
    if (data[3:0] != 4'(coarse_code()) || data[10:4] > 7'(fine_code() + 1) || data[10:4] + 7'd1 < 7'(fine_code()))
      fail($sformatf("CODE reads %h with code %0d/%0d", data, coarse_code(), fine_code()));

    // Relock after a 5% frequency step, with noise on the decisions
    noise_ps     = 3.0;
    loss_before  = dut.loss_count;
    largest_step = 0;
    period_ps = 1250.0 * 0.95;
    wait_unlock(30, "frequency step");
    wait_lock(50, "frequency step", cycles);
    $display("frequency step: relock after %0d cycles at %0d/%0d, loss_count %0d", cycles,
             coarse_code(), fine_code(), dut.loss_count);
    if (dut.loss_count != loss_before + 1) fail("frequency step: loss_count did not count the loss");
    if (largest_step != 8) fail($sformatf("frequency step: largest step %0d, not 8", largest_step));
    check_locked("frequency step", 60);
    noise_ps = 0.0;

    // Gear limited to 4 codes, back up by 5%
    write_reg(3'd2, {4'd0, 4'd4, 1'b0, 7'd22});
    wait_cycles(6);
    largest_step = 0;
    period_ps    = 1250.0;
    wait_unlock(30, "gear 4");
    wait_lock(60, "gear 4", cycles);
    if (largest_step != 4) fail($sformatf("gear 4: largest step %0d, not 4", largest_step));
    check_locked("gear 4", 30);
    write_reg(3'd2, {4'd0, 4'd8, 1'b0, 7'd22});
    period_ps = 1250.0 * 0.95;
    wait_unlock(30, "gear 8");
    wait_lock(60, "gear 8", cycles);

    // Slow drift through a coarse carry each way
    drift(1);
    drift(-1);

    // Enable low parks the controller
    write_reg(3'd0, 16'h0000);
    wait_state(Idle, 20, "idle");
    wait_cycles(2);
    if (lock || !gate_run || gate_trial) fail("idle: lock high or gate wrong");
    write_reg(3'd0, 16'h0001);
    wait_state(CoarseSearch, 20, "enable");
    wait_lock(100, "enable", cycles);
    check_locked("enable", 30);

    // Restart: lock falls before the search starts again
    write_reg(3'd0, 16'h0003);
    wait_unlock(20, "restart");
    wait_state(CoarseSearch, 20, "restart");
    wait_lock(100, "restart", cycles);
    read_reg(3'd0, data);
    if (data[1]) fail("restart bit did not clear");

    // Override to a long code, one coarse element a cycle: verification fails and the search
    // runs again
    period_ps = 1250.0;
    write_reg(3'd1, {5'd0, 7'd100, 4'd9});
    write_reg(3'd0, 16'h0005);
    wait_state(Override, 20, "override");
    wait_code(9, 100, 20, "override");
    if (lock || !gate_run) fail("override: lock high or gate wrong");
    write_reg(3'd0, 16'h0001);
    wait_state(Verify, 20, "override release");
    wait_state(CoarseSearch, 20, "failed verify");
    wait_lock(100, "failed verify", cycles);
    check_locked("failed verify", 30);

    // Override near the threshold, cfg_clk stopped after the release: verification passes and
    // tracking resumes
    write_reg(3'd1, {5'd0, 7'(expected_fine(6) - 3), 4'd6});
    write_reg(3'd0, 16'h0005);
    wait_state(Override, 20, "override near");
    repeat (4) @(posedge cfg_clk);
    write_reg(3'd0, 16'h0001);
    cfg_running = 1'b0;
    wait_state(Verify, 20, "override near release with cfg_clk stopped");
    while (dut.state == Verify) begin
      @(posedge clk_div);
    end
    if (dut.state != Tracking) fail($sformatf("verify: went to state %0d instead of tracking", dut.state));
    wait_lock(60, "verified resume", cycles);
    check_locked("verified resume", 30);
    cfg_running = 1'b1;

    // With hold set, a release goes back to tracking without trials
    write_reg(3'd1, {5'd0, 7'(expected_fine(6) - 3), 4'd6});
    write_reg(3'd0, 16'h000d);
    wait_state(Override, 20, "override with hold");
    wait_code(6, expected_fine(6) - 3, 20, "override with hold");
    write_reg(3'd0, 16'h0009);
    while (dut.state == Override) begin
      @(posedge clk_div);
      if (gate_trial) fail("hold: trial after the release");
    end
    if (dut.state != Tracking) fail($sformatf("hold: went to state %0d instead of tracking", dut.state));
    wait_lock(60, "hold release", cycles);
    check_locked("hold release", 30);
    read_reg(3'd0, data);
    if (data != 16'h0009) fail($sformatf("CTRL reads %h with hold set", data));
    write_reg(3'd0, 16'h0001);

    // Override well below the threshold: the upper bracket reads early, so search again
    write_reg(3'd1, {5'd0, 7'(expected_fine(6) - 40), 4'd6});
    write_reg(3'd0, 16'h0005);
    wait_state(Override, 20, "override low");
    write_reg(3'd0, 16'h0001);
    wait_state(Verify, 20, "override low release");
    wait_state(CoarseSearch, 20, "failed upper bracket");
    wait_lock(100, "failed upper bracket", cycles);
    check_locked("failed upper bracket", 30);

    // A shift of 2 codes keeps lock, one of 7 codes takes four votes and loses it
    loss_before = dut.loss_count;
    period_ps   = period_ps + 2 * fine_step_ps;
    check_locked("2-code shift", 60);
    if (dut.loss_count != loss_before) fail("2-code shift: loss counted");
    period_ps = period_ps + 7 * fine_step_ps;
    wait_unlock(30, "7-code shift");
    wait_lock(60, "7-code shift", cycles);
    if (dut.loss_count != loss_before + 1) fail("7-code shift: loss not counted");
    check_locked("7-code shift", 30);

    // Writing STATUS clears the loss count
    write_reg(3'd3, 16'h0000);
    wait_cycles(10);
    if (dut.loss_count != 0) fail($sformatf("loss_count %0d after STATUS was written", dut.loss_count));
    wait_cycles(40);
    read_reg(3'd3, data);
    if (data[9:2] != 8'd0) fail($sformatf("STATUS reads %h after it was written", data));

    // A reset of clk_div alone keeps the host settings, whatever the number of writes before it
    write_reg(3'd2, {4'd0, 4'd4, 1'b0, 7'd22});
    reset_controller();
    if (dut.gear_max != 4'd4) fail($sformatf("clk_div reset: gear_max %0d, CONFIG holds 4", dut.gear_max));
    write_reg(3'd2, {4'd0, 4'd5, 1'b0, 7'd22});
    reset_controller();
    if (dut.gear_max != 4'd5) fail($sformatf("clk_div reset: gear_max %0d, CONFIG holds 5", dut.gear_max));
    wait_lock(100, "clk_div reset", cycles);

    // A reset of cfg_clk alone returns both sides to the reset values
    @(negedge cfg_clk) cfg_rst_n = 1'b0;
    repeat (2) @(negedge cfg_clk);
    cfg_rst_n = 1'b1;
    wait_cycles(20);
    read_reg(3'd2, data);
    if (data != 16'h0816 || dut.gear_max != 4'd8)
      fail($sformatf("cfg_clk reset: CONFIG reads %h, gear_max %0d", data, dut.gear_max));
    check_locked("cfg_clk reset", 30);

    // Lock at coarse 0 is in range
    period_ps = 560.0;
    write_reg(3'd0, 16'h0003);
    check_search("coarse 0 search");
    wait_lock(100, "coarse 0", cycles);
    if (coarse_code() != 0) fail("coarse 0: wrong coarse code");
    check_locked("coarse 0", 60);

    // Reference too slow for the line
    period_ps = 3000.0;
    write_reg(3'd0, 16'h0003);
    wait_state(CoarseSearch, 20, "too slow");
    wait_state(Tracking, 40, "too slow");
    wait_cycles(30);
    if (!out_of_range || lock) fail("too slow: out_of_range low or lock high");
    if (coarse_code() != 15 || fine_code() != 127) fail("too slow: code not at the top");

    // A vote back inside clears the flag
    period_ps = line_delay(15, 120);
    wait_cycles(15);
    if (out_of_range) fail("too slow: out_of_range did not clear");

    // Reference too fast for the line
    period_ps = 400.0;
    write_reg(3'd0, 16'h0003);
    wait_state(CoarseSearch, 20, "too fast");
    wait_state(Tracking, 40, "too fast");
    wait_cycles(30);
    if (!out_of_range || lock) fail("too fast: out_of_range low or lock high");
    if (coarse_code() != 0 || fine_code() != 0) fail("too fast: code not at the bottom");

    // Leaving tracking clears out_of_range, in override and in idle
    write_reg(3'd1, 16'h0000);
    write_reg(3'd0, 16'h0005);
    wait_state(Override, 20, "override out of range");
    @(negedge clk_div);
    if (out_of_range) fail("override: out_of_range still set");
    write_reg(3'd0, 16'h0001);
    wait_state(Tracking, 60, "too fast again");
    wait_cycles(30);
    if (!out_of_range) fail("too fast again: out_of_range low");
    write_reg(3'd0, 16'h0000);
    wait_state(Idle, 20, "idle out of range");
    @(negedge clk_div);
    if (out_of_range) fail("idle: out_of_range still set");

    // Stopped reference with hold clear: lock falls within three controller cycles of the
    // return, STATUS reads lock low meanwhile, and the search runs again
    period_ps = 1250.0;
    write_reg(3'd0, 16'h0001);
    wait_lock(100, "before the stop", cycles);
    check_locked("before the stop", 30);
    read_reg(3'd3, data);
    if (!data[13] || !data[0]) fail($sformatf("STATUS reads %h with the reference running", data));
    loss_before = dut.loss_count;
    stop_reference(1250.0 * 0.9);
    wait_state(CoarseSearch, 4, "search after the stop");
    wait_lock(100, "after the stop", cycles);
    check_locked("after the stop", 30);
    wait_cycles(40);
    read_reg(3'd3, data);
    if (!data[13] || !data[0] || data[9:2] != 8'(loss_before + 1))
      fail($sformatf("STATUS reads %h after the return", data));

    // With hold set, tracking goes on without trials and lock waits for two reversals
    write_reg(3'd0, 16'h0009);
    wait_cycles(10);
    loss_before = dut.loss_count;
    stop_reference(period_ps + 20 * fine_step_ps);
    cycles = 0;
    while (!lock && cycles < 100) begin
      @(posedge clk_div);
      cycles++;
      if (dut.state != Tracking) fail($sformatf("hold: state %0d after the stop", dut.state));
    end
    if (cycles < 6) fail($sformatf("hold: lock back %0d cycles after it fell", cycles));
    check_locked("hold after the stop", 30);

    // Reference stopped for good
    ref_running = 1'b0;
    repeat (300) @(posedge cfg_clk);
    read_reg(3'd3, data);
    if (data[13] || data[0]) fail($sformatf("STATUS reads %h with the reference stopped", data));

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "directed test failed");
    $finish;
  end

  // Watchdog
  initial begin
    #2_000_000;
    $fatal(1, "watchdog expired");
  end

endmodule
