`timescale 1ps / 1ps

// Host register block on cfg_clk. Host fields travel to clk_div as one bundle under a toggle
// handshake, and status and code travel back the same way. Because the status request toggle
// only advances while clk_div runs and every step is acknowledged, it also serves as the
// reference heartbeat, and it cannot alias against cfg_clk as a free-running toggle could. A
// silence of the heartbeat is latched on cfg_clk and sent to clk_div as one toggle event.
module bhitti_regs import bhitti_common_pkg::*; (
  input  logic                  cfg_clk,
  input  logic                  cfg_rst_n,
  input  logic                  cfg_we,
  input  logic [2:0]            cfg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0]           cfg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0]           cfg_rdata,
  output logic                  lost_latch,

  input  logic                  clk_div,
  input  logic                  rst_n,
  output logic                  enable,
  output logic                  restart,
  output logic                  hold,
  output logic                  clear_loss,
  output logic                  ref_lost,
  output logic                  override_en,
  output logic [CoarseBits-1:0] override_coarse,
  output logic [FineBits-1:0]   override_fine,
  output logic [FineBits-1:0]   fine_offset,
  output logic [3:0]            gear_max,

  input  logic                  lock,
  input  logic                  out_of_range,
  input  logic [7:0]            loss_count,
  input  state_t                state,
  input  logic [CoarseBits-1:0] coarse,
  input  logic [FineBits-1:0]   fine
);

  localparam logic [2:0] AddrCtrl     = 3'd0;
  localparam logic [2:0] AddrOverride = 3'd1;
  localparam logic [2:0] AddrConfig   = 3'd2;
  localparam logic [2:0] AddrStatus   = 3'd3;
  localparam logic [2:0] AddrCode     = 3'd4;

  localparam logic [6:0] FineOffsetReset = 7'd22;
  localparam logic [3:0] GearMaxReset    = 4'd8;

  // Host bundle: restart, clear_loss, enable, override_en, hold, override coarse and fine,
  // fine_offset, gear_max
  localparam int HostBits = 27;
  localparam logic [HostBits-1:0] HostReset =
      {1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 4'd0, 7'd0, FineOffsetReset, GearMaxReset};

  // Host registers
  logic       host_enable, host_enable_d;
  logic       host_override_en, host_override_en_d;
  logic       host_hold, host_hold_d;
  logic [3:0] host_override_coarse, host_override_coarse_d;
  logic [6:0] host_override_fine, host_override_fine_d;
  logic [6:0] host_fine_offset, host_fine_offset_d;
  logic [3:0] host_gear_max, host_gear_max_d;
  logic       restart_pending, restart_pending_d;
  logic       clear_pending, clear_pending_d;
  logic       dirty, dirty_d;

  logic                host_req;
  logic                host_ack;
  logic                host_req_sync;
  logic                host_ack_sync;
  logic [HostBits-1:0] host_bundle;
  logic                host_ready;
  logic                launch;

  // Write fields
  logic       write_enable;
  logic       write_restart;
  logic       write_override_en;
  logic       write_hold;
  logic [3:0] write_coarse;
  logic [6:0] write_fine;
  logic [6:0] write_fine_offset;
  logic [3:0] write_gear_max;

  assign write_enable      = cfg_wdata[0];
  assign write_restart     = cfg_wdata[1];
  assign write_override_en = cfg_wdata[2];
  assign write_hold        = cfg_wdata[3];
  assign write_coarse      = cfg_wdata[3:0];
  assign write_fine        = cfg_wdata[10:4];
  assign write_fine_offset = cfg_wdata[6:0];
  assign write_gear_max    = cfg_wdata[11:8];

  // A reset of either domain leaves the two sides of the handshake out of step, and a reset of
  // clk_div alone also returns the controller to the reset values. We hold launches until both
  // sides are out of reset and the acknowledge has crossed again, then send every field anew.
  bhitti_reset_sync u_host_ready (
    .clk      (cfg_clk),
    .rst_n_in (cfg_rst_n && rst_n),
    .rst_n    (host_ready)
  );

  always_comb begin
    host_enable_d          = host_enable;
    host_override_en_d     = host_override_en;
    host_hold_d            = host_hold;
    host_override_coarse_d = host_override_coarse;
    host_override_fine_d   = host_override_fine;
    host_fine_offset_d     = host_fine_offset;
    host_gear_max_d        = host_gear_max;
    restart_pending_d      = restart_pending;
    clear_pending_d        = clear_pending;
    dirty_d                = dirty || !host_ready;

    if (cfg_we) begin
      case (cfg_addr)
        AddrCtrl: begin
          host_enable_d      = write_enable;
          host_override_en_d = write_override_en;
          host_hold_d        = write_hold;
          restart_pending_d  = restart_pending || write_restart;
          dirty_d            = 1'b1;
        end
        AddrOverride: begin
          host_override_coarse_d = write_coarse;
          host_override_fine_d   = write_fine;
          dirty_d                = 1'b1;
        end
        AddrConfig: begin
          host_fine_offset_d = write_fine_offset;
          host_gear_max_d    = write_gear_max;
          dirty_d            = 1'b1;
        end
        AddrStatus: begin
          clear_pending_d = 1'b1;
          dirty_d         = 1'b1;
        end
        default: ;
      endcase
    end
  end

  // A write launches on its own clock edge, so a host may stop cfg_clk right after it. A write
  // during a transfer leaves dirty set, and the newest values follow once the ack is back.
  assign launch = dirty_d && host_ready && host_req == host_ack_sync;

  always_ff @(posedge cfg_clk or negedge cfg_rst_n) begin
    if (!cfg_rst_n) begin
      host_enable          <= 1'b1;
      host_override_en     <= 1'b0;
      host_hold            <= 1'b0;
      host_override_coarse <= 4'd0;
      host_override_fine   <= 7'd0;
      host_fine_offset     <= FineOffsetReset;
      host_gear_max        <= GearMaxReset;
      restart_pending      <= 1'b0;
      clear_pending        <= 1'b0;
      dirty                <= 1'b1;
      host_req             <= 1'b0;
      host_bundle          <= HostReset;
    end else begin
      host_enable          <= host_enable_d;
      host_override_en     <= host_override_en_d;
      host_hold            <= host_hold_d;
      host_override_coarse <= host_override_coarse_d;
      host_override_fine   <= host_override_fine_d;
      host_fine_offset     <= host_fine_offset_d;
      host_gear_max        <= host_gear_max_d;
      restart_pending      <= launch ? 1'b0 : restart_pending_d;
      clear_pending        <= launch ? 1'b0 : clear_pending_d;
      dirty                <= launch ? 1'b0 : dirty_d;
      if (launch) begin
        host_req    <= !host_req;
        host_bundle <= {restart_pending_d, clear_pending_d, host_enable_d, host_override_en_d,
                        host_hold_d, host_override_coarse_d, host_override_fine_d,
                        host_fine_offset_d, host_gear_max_d};
      end
    end
  end

  // Host fields into clk_div
  bhitti_sync u_host_req_sync (
    .clk   (clk_div),
    .rst_n (rst_n),
    .d     (host_req),
    .q     (host_req_sync)
  );

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      host_ack <= 1'b0;
      {restart, clear_loss, enable, override_en, hold, override_coarse, override_fine, fine_offset,
       gear_max} <= HostReset;
    end else begin
      restart    <= 1'b0;
      clear_loss <= 1'b0;
      if (host_req_sync != host_ack) begin
        host_ack <= host_req_sync;
        {restart, clear_loss, enable, override_en, hold, override_coarse, override_fine,
         fine_offset, gear_max} <= host_bundle;
      end
    end
  end

  bhitti_sync u_host_ack_sync (
    .clk   (cfg_clk),
    .rst_n (cfg_rst_n),
    .d     (host_ack),
    .q     (host_ack_sync)
  );

  // Lost reference into clk_div. Every silence flips lost_toggle once, and clk_div answers each
  // flip with lost_ack, which comes back beside the status bundle. Both ends reset whenever
  // either domain resets (lost_rst_n here, host_ready on cfg_clk), because a toggle reset on one
  // side alone after an odd number of stops would read as a new loss.
  logic lost_rst_n;
  logic lost_toggle;
  logic lost_sync;
  logic lost_ack;
  logic lost_again;

  bhitti_reset_sync u_lost_reset (
    .clk      (clk_div),
    .rst_n_in (cfg_rst_n && rst_n),
    .rst_n    (lost_rst_n)
  );

  bhitti_sync u_lost_sync (
    .clk   (clk_div),
    .rst_n (lost_rst_n),
    .d     (lost_toggle),
    .q     (lost_sync)
  );

  always_ff @(posedge clk_div or negedge lost_rst_n) begin
    if (!lost_rst_n) lost_ack <= 1'b0;
    else             lost_ack <= lost_sync;
  end

  assign ref_lost = lost_sync != lost_ack;

  // Status and code into cfg_clk
  localparam int StatusBits = 24;

  logic                  status_req;
  logic                  status_ack;
  logic                  status_req_sync;
  logic                  status_ack_sync;
  logic                  status_take;
  logic [StatusBits-1:0] status_bundle;
  logic [StatusBits-1:0] status_host;
  logic                  status_lost_ack;

  assign status_take = status_req == status_ack_sync;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      status_req    <= 1'b0;
      status_bundle <= '0;
    end else if (status_take) begin
      status_req    <= !status_req;
      status_bundle <= {lock, out_of_range, loss_count, state, coarse, fine};
    end
  end

  // The acknowledge rides with the bundle but resets with the toggle
  always_ff @(posedge clk_div or negedge lost_rst_n) begin
    if (!lost_rst_n)      status_lost_ack <= 1'b0;
    else if (status_take) status_lost_ack <= lost_ack;
  end

  bhitti_sync u_status_req_sync (
    .clk   (cfg_clk),
    .rst_n (cfg_rst_n),
    .d     (status_req),
    .q     (status_req_sync)
  );

  // Heartbeat timeout, for cfg_clk from 10 to 100 MHz. A status round trip takes at most three
  // cycles of each clock, under 8 cfg_clk cycles at 100 MHz with clk_div at 83 MHz. At 10 MHz the
  // 64 cycles are 6.4 us, so every stop of the reference longer than that is latched.
  localparam logic [6:0] SilentLimit = 7'd64;

  logic [6:0] silent_cycles;
  logic       status_arrives;
  logic       silence_begins;
  logic       ref_alive;

  assign status_arrives = status_req_sync != status_ack;
  assign silence_begins = !status_arrives && silent_cycles == SilentLimit - 7'd1;
  assign ref_alive      = silent_cycles != SilentLimit;

  always_ff @(posedge cfg_clk or negedge cfg_rst_n) begin
    if (!cfg_rst_n) begin
      status_ack    <= 1'b0;
      status_host   <= '0;
      silent_cycles <= 7'd0;
    end else if (status_arrives) begin
      status_ack    <= status_req_sync;
      status_host   <= status_bundle;
      silent_cycles <= 7'd0;
    end else if (ref_alive) begin
      silent_cycles <= silent_cycles + 7'd1;
    end
  end

  // A loss stays latched until clk_div has answered its flip. A silence that begins before then
  // is kept in lost_again and sent as the next flip once the answer is in, because flipping
  // twice in flight could leave the synchroniser with no change to see.
  always_ff @(posedge cfg_clk or negedge host_ready) begin
    if (!host_ready) begin
      lost_toggle <= 1'b0;
      lost_latch  <= 1'b0;
      lost_again  <= 1'b0;
    end else if (status_arrives) begin
      if (lost_latch && status_lost_ack == lost_toggle) begin
        if (lost_again) lost_toggle <= !lost_toggle;
        else            lost_latch  <= 1'b0;
        lost_again <= 1'b0;
      end
    end else if (silence_begins) begin
      if (lost_latch) begin
        lost_again <= 1'b1;
      end else begin
        lost_toggle <= !lost_toggle;
        lost_latch  <= 1'b1;
      end
    end
  end

  bhitti_sync u_status_ack_sync (
    .clk   (clk_div),
    .rst_n (rst_n),
    .d     (status_ack),
    .q     (status_ack_sync)
  );

  // Read mux. Lock reads low from the moment the loss is latched, because the status taken
  // before the controller saw the loss still carries its frozen lock.
  logic       host_lock;
  logic       host_out_of_range;
  logic [7:0] host_loss_count;
  logic [2:0] host_state;
  logic [3:0] host_coarse;
  logic [6:0] host_fine;

  assign {host_lock, host_out_of_range, host_loss_count, host_state, host_coarse, host_fine} =
      status_host;

  always_comb begin
    cfg_rdata = '0;
    case (cfg_addr)
      AddrCtrl:     cfg_rdata[3:0]  = {host_hold, host_override_en, 1'b0, host_enable};
      AddrOverride: cfg_rdata[10:0] = {host_override_fine, host_override_coarse};
      AddrConfig:   cfg_rdata[11:0] = {host_gear_max, 1'b0, host_fine_offset};
      AddrStatus:   cfg_rdata[13:0] = {ref_alive, host_state, host_loss_count, host_out_of_range,
                                       host_lock && !lost_latch};
      AddrCode:     cfg_rdata[10:0] = {host_fine, host_coarse};
      default: ;
    endcase
  end

endmodule
