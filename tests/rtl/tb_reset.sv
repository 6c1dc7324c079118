`timescale 1ns / 1ps

// Reset test: no output bit may stay unknown once reset has been seen
module tb_reset;

  localparam int OutputBits = 15 + 127 + 3 + 2 + 16;

  logic         clk_div = 1'b0;
  logic         cfg_clk = 1'b0;
  logic         rst_n;
  logic         cfg_rst_n;
  logic         early;
  logic         cfg_we;
  logic [2:0]   cfg_addr;
  logic [15:0]  cfg_wdata;
  logic [14:0]  coarse_therm;
  logic [126:0] fine_therm;
  logic         gate_run;
  logic         gate_trial;
  logic         step_rst_n;
  logic         lock;
  logic         out_of_range;
  logic [15:0]  cfg_rdata;

  bhitti_ctrl dut (.*);

  always #5 clk_div = !clk_div;
  always #18.5 cfg_clk = !cfg_clk;

  logic [OutputBits-1:0] outputs;
  logic [OutputBits-1:0] unknown;
  bit                    checking = 1'b0;
  bit                    random_inputs = 1'b0;
  int                    checks = 0;
  int                    seed = 20261;
  string                 prefix = "";

  assign outputs = {coarse_therm, fine_therm, gate_run, gate_trial, step_rst_n, lock, out_of_range,
                    cfg_rdata};

  task automatic check_outputs();
    for (int i = 0; i < OutputBits; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    end
    checks++;
  endtask

  always @(negedge clk_div) if (checking) check_outputs();
  always @(negedge cfg_clk) if (checking) check_outputs();

  // Random stimulus once reset is released
  always @(posedge clk_div) if (random_inputs) early <= 1'($random(seed));

  always @(posedge cfg_clk) begin
    if (random_inputs) begin
      cfg_we    <= 3'($random(seed)) == 3'd0;
      cfg_addr  <= 3'($random(seed));
      cfg_wdata <= 16'($random(seed));
    end
  end

  // cfg_rdata is a mux of cfg_addr, so the address stays known
  task automatic drive_unknown();
    early     = 1'bx;
    cfg_we    = 1'bx;
    cfg_addr  = 3'($random(seed));
    cfg_wdata = 16'bx;
  endtask

  initial begin
    void'($value$plusargs("prefix=%s", prefix));
    unknown   = '0;
    rst_n     = 1'b0;
    cfg_rst_n = 1'b0;
    drive_unknown();

    // Reset held with unknown inputs
    repeat (4) @(posedge cfg_clk);
    checking = 1'b1;
    repeat (4) @(posedge cfg_clk);

    // Released, random inputs
    random_inputs = 1'b1;
    @(negedge clk_div) rst_n = 1'b1;
    @(negedge cfg_clk) cfg_rst_n = 1'b1;
    repeat (3000) @(posedge clk_div);

    // Reset again from a running state, unknown inputs
    checking      = 1'b0;
    random_inputs = 1'b0;
    #3;
    rst_n     = 1'b0;
    cfg_rst_n = 1'b0;
    drive_unknown();
    repeat (3) @(posedge cfg_clk);
    checking = 1'b1;
    repeat (4) @(posedge cfg_clk);

    // Only one domain reset, the other keeps running
    random_inputs = 1'b1;
    @(negedge clk_div) rst_n = 1'b1;
    @(negedge cfg_clk) cfg_rst_n = 1'b1;
    repeat (500) @(posedge clk_div);
    checking = 1'b0;
    #3 rst_n = 1'b0;
    repeat (3) @(posedge clk_div);
    checking = 1'b1;
    repeat (4) @(posedge clk_div);
    rst_n = 1'b1;
    repeat (500) @(posedge clk_div);
    checking = 1'b0;
    #3 cfg_rst_n = 1'b0;
    repeat (3) @(posedge cfg_clk);
    checking = 1'b1;
    repeat (4) @(posedge cfg_clk);
    cfg_rst_n = 1'b1;
    repeat (500) @(posedge clk_div);
    checking = 1'b0;

    for (int i = 0; i < OutputBits; i++) begin
      if (unknown[i]) $display("unknown output bit %0d of {coarse_therm, fine_therm, gate_run, gate_trial, step_rst_n, lock, out_of_range, cfg_rdata}", OutputBits - 1 - i);
    end
    $display("%schecks = %0d", prefix, checks);
    $display("%sunknown_outputs = %0d", prefix, $countones(unknown));
    if (checks == 0) $fatal(1, "no output was checked");
    if ($countones(unknown) != 0) $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
