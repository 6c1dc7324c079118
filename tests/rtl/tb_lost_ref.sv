`timescale 1ns / 1ps

// Lost-reference handshake against a threshold line, one case a run
module tb_lost_ref;
  import bhitti_common_pkg::*;

  // Behavioural line: delay = base + coarse * coarse_step + fine * fine_step
  real base_ps        = 520.0;
  real coarse_step_ps = 100.0;
  real fine_step_ps   = 1.6;
  real period_ps      = 1250.0;
  real cfg_mhz        = 10.0;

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
  string case_name = "";

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0t: %s", case_name, $time, what);
  endtask

  // Clocks. A stopped reference stays low.
  bit ref_running = 1'b1;

  always begin
    #(period_ps / 2000.0);
    if (ref_running || ref_clk) ref_clk = !ref_clk;
  end

  always begin
    #(500.0 / cfg_mhz);
    cfg_clk = !cfg_clk;
  end

  // Divider and detector, as in tb_loop
  int ref_count = 0;
  logic step_a = 1'b0;
  logic step_b = 1'b0;
  logic line_empty = 1'b0;
  logic trial_before = 1'b0;

  function automatic real line_delay(input int coarse, input int fine);
    return base_ps + coarse * coarse_step_ps + fine * fine_step_ps;
  endfunction

  always @(posedge ref_clk) begin
    logic early_line;

    if (ref_count == 0) clk_div = 1'b1;
    if (ref_count == 4) clk_div = 1'b0;

    early_line = line_delay($countones(coarse_therm), $countones(fine_therm)) < period_ps;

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

  // Losses that reach clk_div
  int losses = 0;

  always @(posedge clk_div) if (dut.ref_lost) losses++;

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

  task automatic wait_lock(input int limit, input string what);
    int cycles = 0;
    while (!lock && cycles < limit) begin
      @(posedge clk_div);
      cycles++;
    end
    if (!lock) fail($sformatf("%s: no lock in %0d controller cycles", what, limit));
  endtask

  // Start from reset with hold set, so a loss resumes tracking on the same code
  task automatic start();
    repeat (2) @(posedge cfg_clk);
    repeat (2) @(posedge clk_div);
    rst_n     = 1'b1;
    cfg_rst_n = 1'b1;
    wait_lock(200, "start");
    write_reg(3'd0, 16'h0009);
    wait_cycles(20);
  endtask

  // The reference stops for stop_ns and comes back at a new period. With the loss latched the
  // port and STATUS read lock low. The loss must reach clk_div within four controller cycles of
  // the return, or within a status round trip of eight cfg_clk cycles more when the stop began
  // before the answer to the one before was in, and the port stays low meanwhile.
  task automatic stop_reference(input real stop_ns, input real new_period_ps, input string what);
    logic [15:0] status;
    int          seen;
    int          limit;
    int          cycles;
    bit          unanswered;
    seen = losses;
    @(negedge ref_clk) ref_running = 1'b0;
    #(stop_ns - 1000.0 / cfg_mhz);
    if (lock) fail($sformatf("%s: lock port high with the reference stopped", what));
    read_reg(3'd3, status);
    if (status[0] || status[13]) fail($sformatf("%s: STATUS reads %h with the reference stopped", what, status));
    unanswered  = dut.u_regs.lost_again;
    limit       = 4 + (unanswered ? int'(8.0 * 1.0e3 / cfg_mhz / (8.0 * new_period_ps / 1.0e3)) + 1 : 0);
    period_ps   = new_period_ps;
    ref_running = 1'b1;
    cycles      = 0;
    while (losses == seen && cycles < limit) begin
      @(negedge clk_div);
      cycles++;
      if (lock) fail($sformatf("%s: lock port high %0d controller cycles after the return", what, cycles));
    end
    if (unanswered) $display("%s: loss in clk_div %0d controller cycles after the return, the stop before unanswered",
                             what, cycles);
    else            $display("%s: loss in clk_div %0d controller cycles after the return", what, cycles);
    if (losses != seen + 1) fail($sformatf("%s: %0d losses reached clk_div in %0d controller cycles, not 1",
                                           what, losses - seen, limit));
    @(negedge clk_div);
    if (dut.u_track.lock) fail($sformatf("%s: the filter still locked after the loss", what));
  endtask

  // Lock port held high and no loss seen for a span of controller cycles
  task automatic expect_no_loss(input int cycles, input string what);
    int seen = losses;
    for (int i = 0; i < cycles; i++) begin
      @(negedge clk_div);
      if (!lock) begin
        fail($sformatf("%s: lock port fell", what));
        break;
      end
    end
    if (losses != seen) fail($sformatf("%s: %0d losses reached clk_div", what, losses - seen));
  endtask

  // An 8 us stop, above the 6.4 us timeout at 10 MHz
  task automatic run_stop_8us();
    start();
    stop_reference(8000.0, period_ps, "8 us stop");
    wait_lock(200, "after the 8 us stop");
  endtask

  // A second stop soon after the first returns, then a return 10% slower. Lock must stay low
  // until the filter has qualified the new code, which takes at least three votes.
  task automatic run_double_stop(input int gap);
    start();
    stop_reference(10000.0, period_ps, "first stop");
    wait_cycles(gap);
    stop_reference(10000.0, period_ps * 1.1, "second stop");
    for (int i = 0; i < 8; i++) begin
      @(negedge clk_div);
      if (lock) begin
        fail($sformatf("second stop: lock port high %0d controller cycles after the return", i));
        break;
      end
    end
    wait_lock(400, "after the second stop");
  endtask

  // A reset of one domain after an odd number of stops must not read as a loss
  task automatic run_domain_reset();
    start();
    stop_reference(8000.0, period_ps, "stop 1");
    wait_lock(200, "after stop 1");
    wait_cycles(20);

    @(negedge cfg_clk) cfg_rst_n = 1'b0;
    repeat (2) @(negedge cfg_clk);
    cfg_rst_n = 1'b1;
    expect_no_loss(200, "cfg_clk reset after one stop");

    write_reg(3'd0, 16'h0009);
    wait_cycles(20);
    stop_reference(8000.0, period_ps, "stop 2");
    wait_lock(200, "after stop 2");
    stop_reference(8000.0, period_ps, "stop 3");
    wait_lock(200, "after stop 3");
    wait_cycles(20);

    @(negedge clk_div) rst_n = 1'b0;
    wait_cycles(3);
    @(negedge clk_div) rst_n = 1'b1;
    wait_lock(200, "after the clk_div reset");
    expect_no_loss(200, "clk_div reset after three stops");
  endtask

  // Host at 100 MHz, clk_div at 83 MHz: no false loss in 40 us, and a 1 us stop is caught
  task automatic run_fast_host();
    int cycles;
    start();
    cycles = 0;
    for (int i = 0; i < 4000; i++) begin
      @(posedge cfg_clk);
      if (!dut.u_regs.ref_alive) cycles++;
    end
    if (cycles != 0) fail($sformatf("ref_alive low for %0d cfg_clk cycles with the reference running", cycles));
    expect_no_loss(200, "100 MHz host");
    stop_reference(1000.0, period_ps, "1 us stop");
    wait_lock(200, "after the 1 us stop");
  endtask

  int gap = 25;

  initial begin
    void'($value$plusargs("case=%s", case_name));
    void'($value$plusargs("cfg_mhz=%f", cfg_mhz));
    void'($value$plusargs("period_ps=%f", period_ps));
    void'($value$plusargs("gap=%d", gap));

    // Icarus reads a case statement on a string wrongly
    if (case_name == "stop_8us") run_stop_8us();
    else if (case_name == "double_stop") run_double_stop(gap);
    else if (case_name == "domain_reset") run_domain_reset();
    else if (case_name == "fast_host") run_fast_host();
    else fail("unknown case");

    $display("%s failures = %0d", case_name, failures);
    if (failures != 0) $fatal(1, "lost-reference test failed");
    $finish;
  end

  // Watchdog
  initial begin
    #500_000;
    $fatal(1, "watchdog expired");
  end

endmodule
