`timescale 1ns / 1ps

// Carry by measured count against a line whose coarse elements differ, one case a run
module tb_carry;
  import bhitti_common_pkg::*;

  // Behavioural line: base, the elements below the coarse code, and fine_step_ps a code.
  // Element 0 is the largest, as on the line, and element 4 is far from CarryCodesDefault.
  real base_ps      = 520.0;
  real fine_step_ps = 1.6;
  real period_ps    = 1250.0;
  real element_ps [CoarseElements] = '{145.0, 118.0, 108.0, 110.0, 135.0, 100.0, 100.0, 100.0,
                                       100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0};

  logic                  ref_clk = 1'b0;
  logic                  clk_div = 1'b0;
  logic                  cfg_clk = 1'b0;
  logic                  rst_n = 1'b0;
  logic                  cfg_rst_n = 1'b0;
  logic                  early = 1'b0;
  logic                  cfg_we = 1'b0;
  logic [2:0]            cfg_addr = 3'd0;
  logic [15:0]           cfg_wdata = 16'd0;
  logic [CoarseElements-1:0] coarse_therm;
  logic [int'(FineMax)-1:0] fine_therm;
  logic                  gate_run;
  logic                  gate_trial;
  logic                  step_rst_n;
  logic                  lock;
  logic                  out_of_range;
  logic [15:0]           cfg_rdata;

  bhitti_ctrl dut (.*);

  int failures = 0;
  string case_name = "";

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0t: %s", case_name, $time, what);
  endtask

  // Clocks
  always #(period_ps / 2000.0) ref_clk = !ref_clk;
  always #9.1 cfg_clk = !cfg_clk;

  function automatic int coarse_code();
    return $countones(coarse_therm);
  endfunction

  function automatic int fine_code();
    return $countones(fine_therm);
  endfunction

  function automatic real line_delay(input int coarse, input int fine);
    real delay = base_ps + fine * fine_step_ps;
    for (int k = 0; k < coarse; k++) delay += element_ps[k];
    return delay;
  endfunction

  // Fine codes of an element's step, as the count search can see it
  function automatic real true_count(input int element);
    return element_ps[element] / fine_step_ps;
  endfunction

  // Divider and detector, as in tb_loop
  int ref_count = 0;
  logic step_a = 1'b0;
  logic step_b = 1'b0;
  logic line_empty = 1'b0;
  logic trial_before = 1'b0;

  always @(posedge ref_clk) begin
    logic early_line;

    if (ref_count == 0) clk_div = 1'b1;
    if (ref_count == 4) clk_div = 1'b0;

    early_line = line_delay(coarse_code(), fine_code()) < period_ps;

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

  // Host access
  task automatic write_reg(input logic [2:0] addr, input logic [15:0] data);
    @(negedge cfg_clk);
    cfg_we    = 1'b1;
    cfg_addr  = addr;
    cfg_wdata = data;
    @(negedge cfg_clk);
    cfg_we = 1'b0;
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk_div);
  endtask

  task automatic wait_lock(input int limit, input string what, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(posedge clk_div);
      cycles++;
    end
    if (!lock) fail($sformatf("%s: no lock in %0d controller cycles", what, limit));
  endtask

  // Period that puts the lock point at a code
  function automatic real period_at(input int coarse, input real fine);
    return line_delay(coarse, 0) + fine * fine_step_ps;
  endfunction

  // Reset and search, then check the code and the count the search measured
  task automatic acquire(input int want_coarse, input int element, input bit counted, input string what);
    int cycles;
    rst_n     = 1'b0;
    cfg_rst_n = 1'b0;
    wait_cycles(2);
    rst_n     = 1'b1;
    cfg_rst_n = 1'b1;
    wait_lock(100, what, cycles);
    $display("%s: lock %0d controller cycles after reset at %0d/%0d", what, cycles, coarse_code(),
             fine_code());
    if (coarse_code() != want_coarse) fail($sformatf("%s: coarse %0d, not %0d", what, coarse_code(), want_coarse));
    if (!counted) begin
      if (dut.u_track.counts_q != '0) fail($sformatf("%s: a count known with no neighbour in range", what));
    end else if (dut.u_track.counts_q[element] == '0) begin
      fail($sformatf("%s: no count for element %0d", what, element));
    end else begin
      report_count(element, what);
    end
  endtask

  task automatic report_count(input int element, input string what);
    real error = real'(dut.u_track.counts_q[element]) - true_count(element);
    $display("%s: element %0d count %0d, step %0.2f codes", what, element, dut.u_track.counts_q[element],
             true_count(element));
    if (error > 1.0 || error < -1.0) fail($sformatf("%s: element %0d count %0d for a step of %0.2f codes",
                                                    what, element, dut.u_track.counts_q[element],
                                                    true_count(element)));
  endtask

  // Drift the period by a code in 16 controller cycles until coarse moves, then compare the line delay across the carry with the
  // delay one code past the old fine end. The miss is in fine codes.
  task automatic drift_carry(input int direction, input real limit_codes, input string what);
    int   start_coarse;
    int   before_fine;
    real  before_ps;
    real  miss;
    int   cycles;
    start_coarse = coarse_code();
    before_fine  = fine_code();
    for (int i = 0; i < 4000 && coarse_code() == start_coarse; i++) begin
      before_fine = fine_code();
      before_ps   = line_delay(coarse_code(), fine_code());
      period_ps   = period_ps + direction * 0.1;
      @(negedge clk_div);
    end
    if (coarse_code() != start_coarse + direction) begin
      fail($sformatf("%s: no coarse carry", what));
      return;
    end
    miss = (line_delay(coarse_code(), fine_code()) - before_ps - direction * fine_step_ps) / fine_step_ps;
    $display("%s: carry from %0d/%0d to %0d/%0d, %0.2f codes off", what, start_coarse, before_fine,
             coarse_code(), fine_code(), miss);
    if (miss > limit_codes || miss < -limit_codes)
      fail($sformatf("%s: carry landed %0.2f codes off, limit %0.2f", what, miss, limit_codes));
    wait_lock(80, what, cycles);

    // The learned count is written a cycle after lock returns
    wait_cycles(2);
  endtask

  // Lock point in the upper half of the fine range: the search measures element 1 at coarse 2,
  // and both carries across element 1 land within a code
  task automatic run_upper();
    period_ps = period_at(1, 85.5);
    acquire(1, 1, 1'b1, "upper");
    drift_carry(1, 1.0, "upper, carry up");
    report_count(1, "upper, learned");
    drift_carry(-1, 1.0, "upper, carry down");
  endtask

  // Lock point in the lower half: the search measures element 0, the largest, at coarse 0
  task automatic run_lower();
    period_ps = period_at(1, 30.5);
    acquire(1, 0, 1'b1, "lower");
    drift_carry(-1, 1.0, "lower, carry down");
    drift_carry(1, 1.0, "lower, carry up");
  endtask

  // Neither neighbour in range: the first carry takes CarryCodesDefault, the next one across the
  // same element its learned count
  task automatic run_no_neighbour();
    real first_miss;
    period_ps  = period_at(4, 70.5);
    first_miss = true_count(4) - real'(CarryCodesDefault) + 1.0;
    acquire(4, 4, 1'b0, "no neighbour");
    drift_carry(1, first_miss + 1.0, "no neighbour, first carry up");
    report_count(4, "no neighbour, learned");
    drift_carry(-1, 1.0, "no neighbour, carry down");
  endtask

  // Override start with hold: no search, so the carry takes the default and learns
  task automatic run_override_start();
    int cycles;
    period_ps = period_at(4, 110.5);
    acquire(5, 4, 1'b1, "override start");
    write_reg(3'd1, 16'((110 << CoarseBits) | 4));
    write_reg(3'd0, 16'h000d);
    @(negedge clk_div) rst_n = 1'b0;
    wait_cycles(3);
    @(negedge clk_div) rst_n = 1'b1;
    wait_cycles(30);
    if (dut.state != Override) fail($sformatf("override start: state %0d", dut.state));
    if (dut.u_track.counts_q != '0) fail("override start: counts known after the reset");
    write_reg(3'd0, 16'h0009);
    wait_lock(80, "override start", cycles);
    drift_carry(1, true_count(4) - real'(CarryCodesDefault) + 2.0, "override start, carry up");
    report_count(4, "override start, learned");
  endtask

  initial begin
    void'($value$plusargs("case=%s", case_name));

    // Icarus reads a case statement on a string wrongly
    if (case_name == "upper") run_upper();
    else if (case_name == "lower") run_lower();
    else if (case_name == "no_neighbour") run_no_neighbour();
    else if (case_name == "override_start") run_override_start();
    else fail("unknown case");

    $display("%s failures = %0d", case_name, failures);
    if (failures != 0) $fatal(1, "carry test failed");
    $finish;
  end

  // Watchdog
  initial begin
    #5_000_000;
    $fatal(1, "watchdog expired");
  end

endmodule
