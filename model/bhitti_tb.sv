// Loop harness: bhitti_ctrl closed around the real-number core model
module bhitti_tb;
  import bhitti_model_pkg::*;

  // Clocks. A stopped reference stays low.
  logic ref_clk = 1'b0;
  logic cfg_clk = 1'b0;
  real period_ps = 1250.0;
  bit ref_stopped = 1'b0;

  initial forever begin
    #(period_ps / 2.0) if (!ref_stopped) ref_clk = 1'b1;
    #(period_ps / 2.0) ref_clk = 1'b0;
  end

  // Host clock, 50 MHz unless a case sets +cfg_mhz
  real cfg_mhz = 50.0;

  always #(500000.0 / cfg_mhz) cfg_clk = ~cfg_clk;

  // Controller and core
  logic rst_n = 1'b0;
  logic cfg_rst_n = 1'b0;
  logic cfg_we = 1'b0;
  logic [2:0] cfg_addr = '0;
  logic [15:0] cfg_wdata = '0;
  wire [15:0] cfg_rdata;
  wire [14:0] coarse_therm;
  wire [126:0] fine_therm;
  wire clk_div, launch, sample, early;
  wire gate_run, gate_trial, step_rst_n, lock, out_of_range;
  wire l0, l1, l2, l3, l4, p0;

  bhitti_ctrl u_ctrl (
    .clk_div(clk_div), .rst_n(rst_n), .early(early),
    .coarse_therm(coarse_therm), .fine_therm(fine_therm),
    .gate_run(gate_run), .gate_trial(gate_trial), .step_rst_n(step_rst_n),
    .lock(lock), .out_of_range(out_of_range),
    .cfg_clk(cfg_clk), .cfg_rst_n(cfg_rst_n), .cfg_we(cfg_we), .cfg_addr(cfg_addr),
    .cfg_wdata(cfg_wdata), .cfg_rdata(cfg_rdata)
  );

  dll_core_model u_core (
    .ref_clk(ref_clk), .coarse_therm(coarse_therm), .fine_therm(fine_therm),
    .gate_run(gate_run), .gate_trial(gate_trial), .step_rst_n(step_rst_n),
    .clk_div(clk_div), .launch(launch), .sample(sample),
    .l0(l0), .l1(l1), .l2(l2), .l3(l3), .l4(l4), .p0(p0), .early(early)
  );

  // Check bookkeeping
  int errors = 0;
  string case_name = "lock";

  function automatic void check(bit ok, string what);
    if (!ok) begin
      errors++;
      if (errors <= 20) $display("ERROR %0.0f ps, cycle %0d: %s", $realtime, ref_cycles, what);
    end
  endfunction

  function automatic void figure(string name, real value);
    $display("figure %s = %0.2f", name, value);
  endfunction

  // Reference cycle count
  int ref_cycles = 0;
  int max_cycles = 20000;

  always @(posedge ref_clk) begin
    ref_cycles++;
    if (ref_cycles > max_cycles) begin
      check(1'b0, "case ran out of reference cycles");
      figure("checks_failed", errors);
      $display("RESULT FAIL %s", case_name);
      $finish;
    end
  end

  // Codes as numbers
  int coarse = 0;
  int fine = 0;

  always @(coarse_therm) coarse = therm_value(127'(coarse_therm), 15);
  always @(fine_therm) fine = therm_value(fine_therm, 127);

  // Codes of the last 24 controller cycles, for readback that crosses into cfg_clk. A status
  // bundle can be up to three cfg_clk cycles in transit, wait as long again for the next one and
  // then be read two cfg_clk cycles later, which is 20 controller cycles with the 50 MHz host.
  int recent_codes[24];

  always @(posedge clk_div) begin
    for (int i = 23; i > 0; i--) recent_codes[i] = recent_codes[i - 1];
    recent_codes[0] = coarse * 128 + fine;
  end

  function automatic bit recent_code(int read_coarse, int read_fine);
    foreach (recent_codes[i]) if (recent_codes[i] == read_coarse * 128 + read_fine) return 1'b1;
    return 1'b0;
  endfunction

  always @(negedge clk_div) if (rst_n) begin
    check(coarse >= 0, $sformatf("coarse code not thermometer: %h", coarse_therm));
    check(fine >= 0, $sformatf("fine code not thermometer: %h", fine_therm));
    check(!(lock && gate_trial), "lock high in a trial");
    check(!(out_of_range && gate_trial), "out_of_range high in a trial");
  end

  // Detector fires at most once per controller cycle
  int p0_edges = 0;

  always @(posedge clk_div) p0_edges = 0;

  always @(posedge p0) begin
    p0_edges++;
    check(p0_edges <= 1, "detector clocked twice in one controller cycle");
  end

  // While the line runs, coarse moves by one element at most
  int carries_up = 0;
  int carries_down = 0;
  int last_coarse = 0;
  logic last_run = 1'b0;

  always @(negedge clk_div) begin
    if (rst_n && gate_run && last_run && coarse >= 0 && last_coarse >= 0) begin
      check(coarse - last_coarse <= 1 && last_coarse - coarse <= 1,
            $sformatf("coarse jumped from %0d to %0d in run mode", last_coarse, coarse));
      if (coarse > last_coarse) carries_up++;
      if (coarse < last_coarse) carries_down++;
    end
    last_coarse = coarse;
    last_run = gate_run;
  end

  // Every trial against the line equation
  int trials = 0;
  int trials_double = 0;
  int trials_double_long = 0;

  always @(posedge p0) if (u_core.trial_line) begin
    automatic real line_ps = line_delay_ps(coarse, fine);
    automatic real threshold_ps = period_ps + flop_b_ps - flop_a_ps - pd_offset_ps;
    automatic bit expect_early = line_ps < threshold_ps;
    automatic bit clear_cut = line_ps < threshold_ps - pd_aperture_ps || line_ps > threshold_ps + pd_aperture_ps;
    // A line between T and the trial threshold reads short by the trial equation, so the
    // band of lines that must read long starts above the threshold and its aperture
    automatic bit double_band = line_ps > threshold_ps + pd_aperture_ps && line_ps > period_ps &&
                                line_ps < 2.0 * period_ps;
    #(pd_ps + 1.0);
    trials++;
    if (double_band) begin
      trials_double++;
      if (!early) trials_double_long++;
    end
    if (clear_cut)
      check(early == expect_early,
            $sformatf("trial at coarse %0d fine %0d (line %0.1f ps, period %0.1f ps) read %s",
                      coarse, fine, line_ps, period_ps, early ? "short" : "long"));
  end

  // Quarter tap against T/4 on every running edge
  real quarter_error_ps = 0.0;
  int quarter_edges = 0;
  real tolerance_ps = 0.0;

  // Lock high with the quarter tap beyond the specification's 20 ps counts as a false lock
  real lock_limit_ps = 20.0;

  bit watch_hold = 1'b0;
  real hold_worst_ps = 0.0;
  bit watch_locked = 1'b0;
  real locked_worst_ps = 0.0;
  real watched_worst_ps = 0.0;
  bit settled = 1'b0;
  int settled_since = 0;

  always @(posedge l1) if (u_core.run_line) begin
    quarter_error_ps = u_core.u_seg1.u_delay.last_delay_ps - period_ps / 4.0;
    quarter_edges++;

    if (watch_hold) begin
      check(lock, "lock dropped while holding");
      check(!out_of_range, "out_of_range set while holding");
      check(abs_ps(quarter_error_ps) <= tolerance_ps,
            $sformatf("quarter error %0.2f ps while holding", quarter_error_ps));
      if (abs_ps(quarter_error_ps) > hold_worst_ps) hold_worst_ps = abs_ps(quarter_error_ps);
    end

    if (watch_locked && abs_ps(quarter_error_ps) > watched_worst_ps)
      watched_worst_ps = abs_ps(quarter_error_ps);

    if (watch_locked && lock) begin
      check(abs_ps(quarter_error_ps) <= lock_limit_ps,
            $sformatf("lock high with quarter error %0.2f ps at coarse %0d fine %0d",
                      quarter_error_ps, coarse, fine));
      if (abs_ps(quarter_error_ps) > locked_worst_ps) locked_worst_ps = abs_ps(quarter_error_ps);
    end

    if (lock && abs_ps(quarter_error_ps) <= tolerance_ps) begin
      if (!settled) settled_since = ref_cycles;
      settled = 1'b1;
    end else begin
      settled = 1'b0;
    end
  end

  function automatic real abs_ps(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Host bus
  task automatic cfg_write(input logic [2:0] addr, input logic [15:0] data);
    @(negedge cfg_clk);
    cfg_addr = addr;
    cfg_wdata = data;
    cfg_we = 1'b1;
    @(negedge cfg_clk);
    cfg_we = 1'b0;
    repeat (4) @(negedge cfg_clk);
  endtask

  task automatic cfg_read(input logic [2:0] addr, output logic [15:0] data);
    @(negedge cfg_clk);
    cfg_addr = addr;
    repeat (2) @(negedge cfg_clk);
    data = cfg_rdata;
  endtask

  task automatic wait_cycles(int n);
    repeat (n) @(posedge ref_clk);
  endtask

  // Reset, with the line trimmed first when a case asks for a lock code
  int fine_offset = 22;
  int reset_cycle = 0;

  task automatic reset_loop();
    logic [15:0] data;
    rst_n = 1'b0;
    cfg_rst_n = 1'b0;
    wait_cycles(16);
    cfg_rst_n = 1'b1;
    cfg_read(3'd2, data);
    fine_offset = int'(data[6:0]);
    check(data[11:8] == 4'd8, $sformatf("CONFIG vote_gear_max reads %0d after reset", data[11:8]));
    trim_line();
    @(posedge ref_clk);
    rst_n = 1'b1;
    reset_cycle = ref_cycles;
  endtask

  // Waits for lock, returns cycles from reset, or -1
  task automatic wait_lock(int limit, output int cycles);
    cycles = -1;
    for (int i = 0; i < limit; i++) begin
      @(posedge ref_clk);
      if (lock) begin
        cycles = ref_cycles - reset_cycle;
        break;
      end
    end
  endtask

  // Top of the fine window the searches can reach at a coarse code
  function automatic int window_top(int at_coarse);
    int top = fine_offset;
    while (top < FineCodes &&
           fine_delay_ps(at_coarse, top + 1) <
           element_step_ps(at_coarse) + fine_delay_ps(at_coarse, fine_offset)) top++;
    return top;
  endfunction

  // Shift t0 within the corner so that the search lands on the target fine code.
  // The detector offset moves the lock point, so the trim aims at (T - offset) / 4.
  int target_fine = -1;

  function automatic void trim_line();
    real best_ps = 0.0;
    real quarter_ps = (period_ps - pd_offset_ps) / 4.0;
    bit found = 1'b0;
    if (end_name == "") return;
    for (int c = 0; c < 15; c++) begin
      int aim = end_name == "high" ? window_top(c) - 3 : fine_offset + 3;
      real candidate_ps = quarter_ps - coarse_delay_ps(c) - fine_delay_ps(c, aim);
      if (candidate_ps > 0.0 && (!found || abs_ps(candidate_ps - t0_ps) < abs_ps(best_ps - t0_ps))) begin
        best_ps = candidate_ps;
        target_fine = aim;
        found = 1'b1;
      end
    end
    check(found, "no coarse code puts the target fine code at T/4");
    figure("t0_trimmed_ps", best_ps);
    shift_line_ps(best_ps - t0_ps);
  endfunction

  // Plusargs
  `define REAL_ARG(name) if (!$value$plusargs(`"name=%f`", name)) check(1'b0, `"missing +name`");

  real fref_mhz = 800.0;
  string end_name = "";
  int expect_coarse = -1;
  int seed = 1;

  initial begin
    if (!$value$plusargs("case=%s", case_name)) check(1'b0, "missing +case");
    `REAL_ARG(fref_mhz)

    // Every corner parameter must be given
    `REAL_ARG(t0_ps)
    `REAL_ARG(tc_ps)
    `REAL_ARG(tf_ps)
    `REAL_ARG(bow)
    `REAL_ARG(t0_fall_ps)
    `REAL_ARG(tc_fall_ps)
    `REAL_ARG(tf_fall_ps)
    `REAL_ARG(bow_fall)
    `REAL_ARG(fine_gain)
    `REAL_ARG(fine_gain_fall)
    `REAL_ARG(gate_ps)
    `REAL_ARG(gate_fall_ps)
    `REAL_ARG(flop_a_ps)
    `REAL_ARG(flop_b_ps)
    `REAL_ARG(div_clk_ps)
    `REAL_ARG(div_launch_ps)
    `REAL_ARG(div_sample_ps)
    `REAL_ARG(code_ps)
    `REAL_ARG(pd_ps)
    `REAL_ARG(pd_offset_ps)
    `REAL_ARG(pd_aperture_ps)
    `REAL_ARG(element0_ps)
    `REAL_ARG(element1_ps)
    `REAL_ARG(element2_ps)
    `REAL_ARG(element0_fall_ps)
    `REAL_ARG(element1_fall_ps)
    `REAL_ARG(element2_fall_ps)

    // The lock band allows the detector offset seen on one segment, either sign, a quarter of its
    // aperture, in which the answer is a coin toss, and a two-code move of the dither
    tolerance_ps = abs_ps(pd_offset_ps) / 4.0 + pd_aperture_ps / 4.0 + 2.0 * tf_ps * (1.0 + bow) + 0.5;
    void'($value$plusargs("tolerance_ps=%f", tolerance_ps));

    void'($value$plusargs("end=%s", end_name));
    void'($value$plusargs("expect_coarse=%d", expect_coarse));
    void'($value$plusargs("max_cycles=%d", max_cycles));
    void'($value$plusargs("cfg_mhz=%f", cfg_mhz));
    if ($value$plusargs("seed=%d", seed)) rng_state = 32'h9e37_79b9 ^ seed;
    period_ps = 1.0e6 / fref_mhz;
    figure("tolerance_ps", tolerance_ps);

    case (case_name)
      "lock": run_lock();
      "range": run_range();
      "relock": run_relock();
      "override": run_override();
      "drift": run_drift();
      "fine_end": run_fine_end();
      "domain_reset": run_domain_reset();
      "ref_stop": run_ref_stop();
      "override_near": run_override_near();
      "preset": run_preset();
      default: check(1'b0, {"unknown case ", case_name});
    endcase

    // Edges held back in the line mean the model ran outside its range
    check(u_core.u_seg1.u_delay.lost + u_core.u_seg2.u_delay.lost +
          u_core.u_seg3.u_delay.lost + u_core.u_seg4.u_delay.lost == 0,
          "pulses lost in the line");

    figure("trials", trials);
    figure("detector_metastable", u_core.u_pd.metastable);
    figure("checks_failed", errors);
    $display("RESULT %s %s", errors == 0 ? "PASS" : "FAIL", case_name);
    $finish;
  end

  // Lock from reset, then hold
  task automatic run_lock();
    int cycles;
    logic [15:0] data;
    reset_loop();
    wait_lock(800, cycles);
    check(cycles >= 0, "no lock within 800 reference cycles of reset");
    if (cycles < 0) return;
    figure("lock_cycles", cycles);

    wait_cycles(40);
    watch_hold = 1'b1;
    wait_cycles(2000);
    watch_hold = 1'b0;
    figure("quarter_error_ps", hold_worst_ps);
    check(hold_worst_ps <= lock_limit_ps,
          $sformatf("quarter error %0.2f ps in lock, beyond %0.0f ps", hold_worst_ps, lock_limit_ps));
    figure("lock_coarse", coarse);
    figure("lock_fine", fine);

    cfg_read(3'd3, data);
    check(data[0] && !data[1] && data[12:10] == bhitti_common_pkg::Tracking,
          $sformatf("STATUS reads %h in lock", data));
    cfg_read(3'd4, data);
    check(recent_code(int'(data[3:0]), int'(data[10:4])),
          $sformatf("CODE reads %h, not a recent code (now coarse %0d fine %0d)", data, coarse, fine));

    if (expect_coarse >= 0)
      check(coarse == expect_coarse, $sformatf("locked at coarse %0d, expected %0d", coarse, expect_coarse));
    if ($test$plusargs("expect_double_trial")) begin
      figure("trials_between_t_and_2t", trials_double);
      check(trials_double > 0, "no trial had the line between T and 2T");
      check(trials_double_long == trials_double, "a trial between T and 2T read short");
    end
  endtask

  // Reference outside the line: out_of_range with lock low
  task automatic run_range();
    logic [15:0] data;
    bit lock_seen = 1'b0;
    reset_loop();
    for (int i = 0; i < 3000; i++) begin
      @(posedge ref_clk);
      if (lock) lock_seen = 1'b1;
    end
    check(!lock_seen, "lock asserted with the reference outside the line");
    check(out_of_range, "out_of_range low with the reference outside the line");
    cfg_read(3'd3, data);
    check(data[1] && !data[0], $sformatf("STATUS reads %h out of range", data));
    figure("final_coarse", coarse);
    figure("final_fine", fine);
  endtask

  // Lock near one end of the window, then a 5% frequency step
  task automatic run_relock();
    int cycles;
    int step_cycle;
    int relock;
    int coarse_before;
    real factor = 1.0;
    if (!$value$plusargs("period_factor=%f", factor)) check(1'b0, "relock case needs +period_factor");
    check(end_name == "low" || end_name == "high", "case needs +end=low or +end=high");
    reset_loop();
    wait_lock(800, cycles);
    check(cycles >= 0, "no lock within 800 reference cycles of reset");
    if (cycles < 0) return;
    figure("lock_cycles", cycles);
    wait_cycles(400);
    figure("lock_fine", fine);
    check(end_name == "high" ? fine > window_top(coarse) - 12 : fine < fine_offset + 12,
          $sformatf("lock at fine %0d is not near the %s end", fine, end_name));

    coarse_before = coarse;
    @(posedge ref_clk);
    period_ps = period_ps * factor;
    step_cycle = ref_cycles;
    wait_cycles(1200);
    check(settled, "not settled in lock 1200 cycles after the step");
    check(coarse == coarse_before, "the 5% step needed a coarse carry");
    if (!settled) return;
    relock = settled_since > step_cycle ? settled_since - step_cycle : 0;
    figure("relock_cycles", relock);
    check(relock <= 400, $sformatf("relock took %0d reference cycles", relock));
    figure("relock_fine", fine);
    watch_hold = 1'b1;
    wait_cycles(800);
    watch_hold = 1'b0;
    figure("quarter_error_ps", hold_worst_ps);
  endtask

  // Release of a code override
  task automatic run_override();
    int cycles;
    int release_cycle;
    int override_coarse = 0;
    int override_fine = 0;
    logic [15:0] data;
    if (!$value$plusargs("override_coarse=%d", override_coarse)) check(1'b0, "missing +override_coarse");
    if (!$value$plusargs("override_fine=%d", override_fine)) check(1'b0, "missing +override_fine");
    reset_loop();
    wait_lock(800, cycles);
    check(cycles >= 0, "no lock within 800 reference cycles of reset");

    cfg_write(3'd1, 16'((override_fine << 4) | override_coarse));
    cfg_write(3'd0, 16'h0005);
    for (int i = 0; i < 400 && !(coarse == override_coarse && fine == override_fine); i++)
      @(posedge ref_clk);
    check(coarse == override_coarse && fine == override_fine,
          $sformatf("override not applied: coarse %0d fine %0d", coarse, fine));
    wait_cycles(200);
    cfg_read(3'd4, data);
    check(data[10:0] == 11'((override_fine << 4) | override_coarse),
          $sformatf("CODE reads %h under override", data));
    cfg_read(3'd3, data);
    check(data[12:10] == bhitti_common_pkg::Override && !data[0], $sformatf("STATUS reads %h under override", data));

    cfg_write(3'd0, 16'h0001);
    release_cycle = ref_cycles;
    watch_locked = 1'b1;
    wait_cycles(2400);
    check(lock, "no lock 2400 cycles after the override was released");
    check(settled, $sformatf("ended at coarse %0d fine %0d with quarter error %0.2f ps",
                             coarse, fine, quarter_error_ps));
    watch_locked = 1'b0;
    if (settled) figure("release_lock_cycles", settled_since - release_cycle);
    figure("final_coarse", coarse);
    figure("final_fine", fine);
    figure("quarter_error_locked_ps", locked_worst_ps);
  endtask

  // Slow drift of the line through a carry each way
  real drift_step = 0.0;

  // Quarter tap through a carry: every rising edge that enters the first segment within one
  // controller cycle of the carry leaving the controller, against the last edge that entered
  // before it. The next code update leaves one controller cycle later, so it is never mixed in.
  bit watch_tracking = 1'b0;
  real carry_start_ps = -1.0;
  real carry_before_ps = 0.0;
  real carry_jump_ps = 0.0;
  real tracking_worst_ps = 0.0;
  int carries_timed = 0;
  int tracked_coarse = -1;

  always @(coarse_therm) begin
    automatic int now_coarse = therm_value(127'(coarse_therm), 15);
    if (watch_tracking && u_core.run_line && gate_run && tracked_coarse >= 0 && now_coarse >= 0 &&
        now_coarse != tracked_coarse) begin
      carry_start_ps = $realtime;
      carries_timed++;
    end
    tracked_coarse = now_coarse;
  end

  always @(posedge l1) if (watch_tracking && u_core.run_line) begin
    automatic real taken_ps = u_core.u_seg1.u_delay.last_delay_ps;
    automatic real entry_ps = $realtime - taken_ps;
    automatic real error_ps = taken_ps - period_ps / 4.0;
    if (abs_ps(error_ps) > tracking_worst_ps) tracking_worst_ps = abs_ps(error_ps);
    check(abs_ps(error_ps) <= lock_limit_ps,
          $sformatf("quarter error %0.2f ps while tracking at coarse %0d fine %0d",
                    error_ps, coarse, fine));
    if (carry_start_ps < 0.0 || entry_ps < carry_start_ps) begin
      carry_before_ps = taken_ps;
    end else if (entry_ps < carry_start_ps + 8.0 * period_ps) begin
      if (abs_ps(taken_ps - carry_before_ps) > carry_jump_ps)
        carry_jump_ps = abs_ps(taken_ps - carry_before_ps);
    end else begin
      carry_start_ps = -1.0;
      carry_before_ps = taken_ps;
    end
  end

  // Ramps until a carry, and on to `limit` if that lies further
  task automatic ramp_until_carry(real direction, real limit, real span_end, output bit carried);
    int up0 = carries_up;
    int down0 = carries_down;
    carried = 1'b0;
    while (!carried || (direction > 0.0 ? drift < span_end : drift > span_end)) begin
      @(posedge clk_div);
      drift = drift + direction * drift_step;
      if (direction > 0.0 ? drift > limit : drift < limit) return;
      carried = carries_up != up0 || carries_down != down0;
    end
  endtask

  task automatic ramp_codes(real direction, int codes);
    for (int i = 0; i < codes * 10; i++) begin
      @(posedge clk_div);
      drift = drift + direction * drift_step;
    end
  endtask

  task automatic ramp_to_one();
    while (abs_ps(drift - 1.0) > drift_step) begin
      @(posedge clk_div);
      drift = drift + (drift < 1.0 ? drift_step : -drift_step);
    end
    drift = 1.0;
  endtask

  // The drift covers the line's delay from -40 to 125 C at the corner's process and supply
  // (+drift_cold, +drift_hot, as factors on the corner's delay), and each ramp goes on past
  // the temperature span until it has carried, because the span alone moves the lock by fewer
  // codes than the carry's hysteresis.
  task automatic run_drift();
    int cycles;
    bit carried;
    real first;
    real cold = 1.0;
    real hot = 1.0;
    real slow_end, fast_end;
    void'($value$plusargs("drift_cold=%f", cold));
    void'($value$plusargs("drift_hot=%f", hot));
    slow_end = cold > hot ? cold : hot;
    fast_end = cold > hot ? hot : cold;
    figure("drift_slow_end", slow_end);
    figure("drift_fast_end", fast_end);
    reset_loop();
    wait_lock(800, cycles);
    check(cycles >= 0, "no lock within 800 reference cycles of reset");
    if (cycles < 0) return;
    wait_cycles(400);

    // One fine code of drift every ten controller cycles
    drift_step = 0.1 * tf_ps / segment_delay_ps(coarse, fine);
    first = coarse > 0 ? 1.0 : -1.0;
    watch_locked = 1'b1;
    watch_tracking = 1'b1;

    ramp_until_carry(first, first > 0.0 ? 1.6 : 0.5, first > 0.0 ? slow_end : fast_end, carried);
    check(carried, "no carry on the first ramp");
    ramp_codes(first, 20);
    ramp_until_carry(-first, first > 0.0 ? 0.5 : 1.6, first > 0.0 ? fast_end : slow_end, carried);
    check(carried, "no carry on the return ramp");
    ramp_codes(-first, 20);
    ramp_to_one();
    wait_cycles(1200);

    watch_locked = 1'b0;
    watch_tracking = 1'b0;
    check(carries_up > 0 && carries_down > 0,
          $sformatf("carries up %0d down %0d", carries_up, carries_down));
    check(settled, "not settled in lock after the drift");
    check(carry_jump_ps <= lock_limit_ps,
          $sformatf("quarter tap jumped %0.2f ps through a carry", carry_jump_ps));
    figure("carries_up", carries_up);
    figure("carries_down", carries_down);
    figure("carries_timed", carries_timed);
    figure("carry_jump_ps", carry_jump_ps);
    figure("quarter_error_locked_ps", locked_worst_ps);
    figure("quarter_error_any_ps", watched_worst_ps);
    figure("quarter_error_tracking_ps", tracking_worst_ps);
    figure("cycles", ref_cycles - reset_cycle);
  endtask

  // Lock held with the fine code a few codes from its end
  task automatic run_fine_end();
    int cycles;
    int coarse_held;
    real direction;
    check(end_name == "low" || end_name == "high", "case needs +end=low or +end=high");
    reset_loop();
    wait_lock(800, cycles);
    check(cycles >= 0, "no lock within 800 reference cycles of reset");
    if (cycles < 0) return;
    wait_cycles(400);

    // A slower line needs fewer fine codes
    drift_step = 0.1 * tf_ps / segment_delay_ps(coarse, fine);
    direction = end_name == "high" ? -1.0 : 1.0;
    coarse_held = coarse;
    while (end_name == "high" ? fine < FineCodes - 4 : fine > 4) begin
      @(posedge clk_div);
      drift = drift + direction * drift_step;
      if (ref_cycles - reset_cycle > 12000) break;
    end
    check(end_name == "high" ? fine >= FineCodes - 4 : fine <= 4,
          $sformatf("fine code stopped at %0d", fine));
    figure("end_fine", fine);

    wait_cycles(200);
    watch_hold = 1'b1;
    wait_cycles(2000);
    watch_hold = 1'b0;
    check(coarse == coarse_held, "coarse carry while locked short of the fine end");
    figure("quarter_error_ps", hold_worst_ps);
    figure("final_fine", fine);
  endtask

  // Host registers against the fields that the controller runs with
  task automatic check_host_fields(string when);
    logic [15:0] ctrl;
    logic [15:0] override;
    logic [15:0] configuration;
    cfg_read(3'd0, ctrl);
    cfg_read(3'd1, override);
    cfg_read(3'd2, configuration);
    check(u_ctrl.enable == ctrl[0] && u_ctrl.override_en == ctrl[2] && u_ctrl.hold == ctrl[3] &&
          u_ctrl.override_coarse == override[3:0] && u_ctrl.override_fine == override[10:4] &&
          u_ctrl.fine_offset == configuration[6:0] && u_ctrl.gear_max == configuration[11:8],
          $sformatf("%s: the host reads CTRL %h OVERRIDE %h CONFIG %h, the controller runs with enable %b override %b hold %b code %0d/%0d fine_offset %0d gear %0d",
                    when, ctrl, override, configuration, u_ctrl.enable, u_ctrl.override_en, u_ctrl.hold,
                    u_ctrl.override_coarse, u_ctrl.override_fine, u_ctrl.fine_offset, u_ctrl.gear_max));
  endtask

  task automatic pulse_reset(bit controller_side);
    @(posedge ref_clk);
    if (controller_side) rst_n = 1'b0;
    else cfg_rst_n = 1'b0;
    wait_cycles(16);
    rst_n = 1'b1;
    cfg_rst_n = 1'b1;
    if (controller_side) reset_cycle = ref_cycles;
  endtask

  // Reset of each clock domain alone, with host settings away from their reset values
  task automatic run_domain_reset();
    int cycles;
    int held_coarse;
    int held_fine;
    logic [15:0] data;
    reset_loop();
    wait_lock(800, cycles);
    check(cycles >= 0, "no lock within 800 reference cycles of reset");
    if (cycles < 0) return;

    cfg_write(3'd2, 16'((4 << 8) | fine_offset));
    wait_cycles(100);
    check_host_fields("before any reset");

    pulse_reset(1'b1);
    wait_lock(800, cycles);
    check(cycles >= 0, "no lock within 800 reference cycles of the clk_div reset");
    check_host_fields("after a clk_div reset");

    // An override in force across a clk_div reset
    wait_cycles(200);
    held_coarse = coarse;
    held_fine = fine;
    cfg_write(3'd1, 16'((held_fine << 4) | held_coarse));
    cfg_write(3'd0, 16'h0005);
    wait_cycles(100);
    pulse_reset(1'b1);
    wait_cycles(200);
    check(u_ctrl.state == bhitti_common_pkg::Override && coarse == held_coarse && fine == held_fine,
          $sformatf("override lost in a clk_div reset: state %0d code %0d/%0d", u_ctrl.state, coarse, fine));
    check_host_fields("after a clk_div reset under override");

    // A cfg_clk reset returns the host and the controller to the reset values
    pulse_reset(1'b0);
    wait_cycles(200);
    check_host_fields("after a cfg_clk reset");
    cfg_read(3'd2, data);
    check(data == 16'h0816, $sformatf("CONFIG reads %h after a cfg_clk reset", data));
    watch_locked = 1'b1;
    wait_cycles(1600);
    watch_locked = 1'b0;
    check(settled, "not settled in lock after the cfg_clk reset ended the override");
    figure("quarter_error_locked_ps", locked_worst_ps);
  endtask

  // Losses that reach clk_div
  int losses = 0;

  always @(posedge clk_div) if (u_ctrl.ref_lost) losses++;

  // Carry counts the search measured, the last one of a case
  always @(posedge clk_div) begin
    if (u_ctrl.count_valid) begin
      figure("count_element", real'(u_ctrl.count_element));
      figure("count_codes", real'(u_ctrl.count_codes));
    end
  end

  // Reference stopped for stop_us and back at the same period
  task automatic stop_and_return(real stop_us, real factor);
    logic [15:0] data;
    @(posedge ref_clk);
    ref_stopped = 1'b1;
    #(stop_us * 1.0e6);
    check(!lock, "lock port high with the reference stopped");
    cfg_read(3'd3, data);
    check(!data[0], $sformatf("STATUS reads lock with the reference stopped (%h)", data));
    check(!data[13], $sformatf("STATUS reads ref_alive with the reference stopped (%h)", data));
    period_ps = period_ps * factor;
    ref_stopped = 1'b0;
  endtask

  // Reference stopped in lock, back a step faster or slower. With +second_stop a first stop
  // comes that many controller cycles before the last one.
  task automatic run_ref_stop();
    int cycles;
    int return_cycle;
    int fall_cycle;
    int trials_before;
    int losses_before;
    int fall_limit;
    bit unanswered;
    int gap = -1;
    real factor = 1.0;
    real stop_us = 8.0;
    bit hold = $test$plusargs("hold");
    logic [15:0] data;
    logic [15:0] status_before;
    if (!$value$plusargs("period_factor=%f", factor)) check(1'b0, "ref_stop case needs +period_factor");
    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("second_stop=%d", gap));
    reset_loop();
    wait_lock(800, cycles);
    check(cycles >= 0, "no lock within 800 reference cycles of reset");
    if (cycles < 0) return;
    if (hold) cfg_write(3'd0, 16'h0009);
    wait_cycles(400);
    cfg_read(3'd3, status_before);
    check(status_before[0] && status_before[13], $sformatf("STATUS reads %h before the stop", status_before));

    if (gap >= 0) begin
      stop_and_return(stop_us, 1.0);
      repeat (gap) @(posedge clk_div);
    end
    losses_before = losses;
    stop_and_return(stop_us, factor);
    unanswered = u_ctrl.u_regs.lost_again;
    @(posedge ref_clk);
    return_cycle = ref_cycles;
    trials_before = trials;

    // The loss reaches clk_div within three controller cycles of the return, or within a status
    // round trip of eight host cycles when the stop began before the host had the answer to the
    // one before. The lock port stays low all the while and until the filter has voted again.
    fall_limit = 32 + (unanswered ? int'(8.0 * fref_mhz / cfg_mhz) : 0);
    figure("loss_unanswered", unanswered);
    while (losses == losses_before && ref_cycles - return_cycle < fall_limit + 32) begin
      @(posedge ref_clk);
      check(!lock, "lock port high after the return before the loss reached the filter");
    end
    fall_cycle = ref_cycles - return_cycle;
    figure("lock_fall_cycles", fall_cycle);
    check(losses == losses_before + 1, $sformatf("no loss reached clk_div %0d reference cycles after the return",
                                                 fall_cycle));
    check(fall_cycle <= fall_limit, $sformatf("the loss reached clk_div %0d reference cycles after the return",
                                              fall_cycle));
    @(posedge clk_div);
    check(!u_ctrl.u_track.lock, "filter still locked after the loss reached it");
    while (ref_cycles - return_cycle < fall_cycle + 72) begin
      @(posedge ref_clk);
      check(!lock, $sformatf("lock port high %0d reference cycles after the return",
                             ref_cycles - return_cycle));
    end
    check(losses == losses_before + 1, $sformatf("%0d losses reached clk_div after the return",
                                                 losses - losses_before));

    watch_locked = 1'b1;
    for (int i = 0; i < 2400 && !settled; i++) @(posedge ref_clk);
    check(settled, "not settled in lock 2400 reference cycles after the return");
    if (settled) figure("relock_cycles", settled_since - return_cycle);
    wait_cycles(400);
    watch_locked = 1'b0;
    figure("quarter_error_locked_ps", locked_worst_ps);

    if (hold) check(trials == trials_before, $sformatf("%0d trials with hold set", trials - trials_before));
    else check(trials > trials_before, "no new search after the stop with hold clear");

    // A filter that relocked between two stops counts both
    cfg_read(3'd3, data);
    check(data[0] && data[13] && data[9:2] >= status_before[9:2] + 8'd1 &&
          data[9:2] <= status_before[9:2] + (gap >= 0 ? 8'd2 : 8'd1),
          $sformatf("STATUS reads %h after relock, %h before the stop", data, status_before));

    // Writing STATUS clears the loss count
    cfg_write(3'd3, 16'h0000);
    wait_cycles(100);
    cfg_read(3'd3, data);
    check(data[9:2] == 8'd0, $sformatf("STATUS reads %h after it was written", data));
  endtask

  // Override released near the lock code, so both verify trials pass
  task automatic run_override_near();
    int cycles;
    int release_cycle;
    int trials_before;
    int near_coarse;
    int near_fine;
    bit hold = $test$plusargs("hold");
    bit searched = 1'b0;
    reset_loop();
    wait_lock(800, cycles);
    check(cycles >= 0, "no lock within 800 reference cycles of reset");
    if (cycles < 0) return;
    wait_cycles(400);

    near_coarse = coarse;
    near_fine = fine > 2 ? fine - 2 : 0;
    cfg_write(3'd1, 16'((near_fine << 4) | near_coarse));
    cfg_write(3'd0, hold ? 16'h000d : 16'h0005);
    for (int i = 0; i < 400 && !(coarse == near_coarse && fine == near_fine); i++) @(posedge ref_clk);
    check(coarse == near_coarse && fine == near_fine,
          $sformatf("override not applied: coarse %0d fine %0d", coarse, fine));
    wait_cycles(100);

    trials_before = trials;
    cfg_write(3'd0, hold ? 16'h0009 : 16'h0001);
    release_cycle = ref_cycles;
    watch_locked = 1'b1;
    for (int i = 0; i < 2400 && !settled; i++) begin
      @(posedge ref_clk);
      if (u_ctrl.state == bhitti_common_pkg::CoarseSearch) searched = 1'b1;
    end
    check(!searched, "the verify trials failed next to the lock code");
    check(settled, $sformatf("ended at coarse %0d fine %0d with quarter error %0.2f ps",
                             coarse, fine, quarter_error_ps));
    if (settled) figure("release_lock_cycles", settled_since - release_cycle);
    wait_cycles(400);
    watch_locked = 1'b0;
    figure("verify_trials", trials - trials_before);
    check(trials - trials_before == (hold ? 0 : 2),
          $sformatf("%0d trials after the release", trials - trials_before));
    figure("quarter_error_locked_ps", locked_worst_ps);
  endtask

  // Preset code released into tracking through the hold path, one trace line a controller cycle
  bit tracing = 1'b0;

  always @(posedge clk_div) if (tracing)
    $display("trace %0d %0d %0d %b %0d", ref_cycles, coarse, fine, lock, u_ctrl.state);

  task automatic run_preset();
    int preset_coarse = 0;
    int preset_fine = 0;
    int run_cycles = 400;
    if (!$value$plusargs("preset_coarse=%d", preset_coarse)) check(1'b0, "missing +preset_coarse");
    if (!$value$plusargs("preset_fine=%d", preset_fine)) check(1'b0, "missing +preset_fine");
    void'($value$plusargs("run_cycles=%d", run_cycles));
    reset_loop();

    tracing = 1'b1;
    cfg_write(3'd1, 16'((preset_fine << 4) | preset_coarse));
    cfg_write(3'd0, 16'h000d);
    for (int i = 0; i < 400 && !(coarse == preset_coarse && fine == preset_fine); i++) @(posedge ref_clk);
    check(coarse == preset_coarse && fine == preset_fine,
          $sformatf("preset not applied: coarse %0d fine %0d", coarse, fine));

    cfg_write(3'd0, 16'h0009);
    wait_cycles(run_cycles);
    tracing = 1'b0;
  endtask

endmodule
