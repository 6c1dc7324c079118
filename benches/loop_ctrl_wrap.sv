// Loop bench host: bhitti_ctrl under d_cosim, with the host writes of the preset
`timescale 1ps / 1ps

module loop_ctrl_wrap #(
  parameter int unsigned PresetCoarse = 0,
  parameter int unsigned PresetFine = 64,
  parameter int unsigned ResetCycles = 2,
  parameter int unsigned OverrideCycles = 4,
  parameter int unsigned HostHalfPeriodPs = 2000
) (
  input clk_div,
  input early,
  output [14:0] coarse_therm,
  output [127:0] fine_port,
  output gate_run,
  output gate_trial,
  output step_rst_n,
  output lock,
  output out_of_range
);

  logic rst_n = 1'b0;
  logic cfg_clk = 1'b0;
  logic cfg_rst_n = 1'b0;
  logic cfg_we = 1'b0;
  logic [2:0] cfg_addr = 3'd0;
  logic [15:0] cfg_wdata = 16'd0;
  logic [15:0] cfg_rdata;
  logic host_running = 1'b1;
  logic [126:0] fine_therm;
  integer trace;

  // The fine code leaves on a 128-bit port. Under ivlng, a d_cosim port wider
  // than 32 bits that is not a whole number of 32-bit words stalls the
  // transient when one of its upper bits changes.
  assign fine_port = {1'b0, fine_therm};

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
    cfg_wdata = data;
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
    repeat (2) @(posedge cfg_clk);
    cfg_rst_n = 1'b1;

    repeat (ResetCycles) @(posedge clk_div);
    rst_n = 1'b1;

    host_write(3'd1, 16'((PresetFine << 4) | PresetCoarse));
    host_write(3'd0, 16'b101);
    repeat (OverrideCycles) @(posedge clk_div);
    host_write(3'd0, 16'b001);
    $fdisplay(trace, "release %0t", $time);
    $fflush(trace);

    host_running = 1'b0;
  end

  // One trace line per controller cycle
  always @(posedge clk_div) begin
    $fdisplay(trace, "cycle %0t %0d %0d %b %b %b %b %b", $time,
              ones(coarse_therm), ones(fine_therm), early, lock, out_of_range,
              gate_run, gate_trial);
    $fflush(trace);
  end

endmodule
