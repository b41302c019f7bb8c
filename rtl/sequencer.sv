// Start-up sequencer

`timescale 1ns / 1ps

module sequencer #(
  parameter int WINDOW_BITS = 8,
  parameter int WIDTH       = WINDOW_BITS + 4,
  parameter int LONG_WIDTH  = WINDOW_BITS + 7
) (
  input  logic                  clk,
  input  logic                  rst_n,

  input  logic                  cfg_enable,
  input  logic [4:0]            cfg_n,

  input  logic                  window_done,
  input  logic [WIDTH-1:0]      window_count,
  input  logic                  overdue,
  output logic                  watch_restart,

  output logic                  lock_clear,
  output logic [LONG_WIDTH-1:0] long_target,
  input  logic                  long_done,
  input  logic [LONG_WIDTH-1:0] error,
  input  logic                  near,
  input  logic                  far,

  input  logic                  good,
  input  logic                  missing,
  input  logic                  restart_seen,

  output logic                  icp_request,
  output logic [7:0]            icp_index,
  input  logic                  icp_valid,
  input  logic [4:0]            icp_word,

  output logic [2:0]            state,
  output logic                  enable,
  output logic [3:0]            band,
  output logic [4:0]            n,
  output logic [4:0]            icp,
  output logic                  preset,
  output logic                  pump_allowed,
  output logic                  guard,
  output logic                  restart_request,
  output logic                  hold,
  output logic                  resume_armed,
  output logic                  monitor_enable,
  output logic                  rstb,
  output logic                  lock,
  output logic                  cal_fail,
  output logic                  ref_lost
);

  localparam logic [2:0] RESET  = 3'd0;
  localparam logic [2:0] PRESET = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] CHOOSE = 3'd3;
  localparam logic [2:0] SETTLE = 3'd4;
  localparam logic [2:0] LOCKED = 3'd5;
  localparam logic [2:0] HOLD   = 3'd6;
  localparam logic [2:0] FAIL   = 3'd7;

  logic [2:0]            next;
  logic                  starting;
  logic                  hold_from_locked;
  logic [WIDTH-1:0]      short_target;
  logic [3:0]            entry_wait;
  logic                  n_ready;
  logic                  preset_edge;
  logic [1:0]            bit_index;
  logic                  upper;
  logic [LONG_WIDTH-1:0] error_lower;
  logic                  icp_asked;
  logic                  icp_loaded;
  logic                  pump_on;
  logic [2:0]            lock_run;
  logic [2:0]            settle_windows;
  logic                  from_locked;
  logic                  good_cleared;
  logic [3:0]            band_next;

  // targets: 8 N a short window, 64 N a long one
  assign short_target = WIDTH'(n) << (WINDOW_BITS - 5);
  assign long_target  = LONG_WIDTH'(n) << (WINDOW_BITS - 2);

  assign n_ready          = entry_wait == 4'd15 && restart_seen && n == cfg_n;
  assign hold_from_locked = state == LOCKED || (state == HOLD && from_locked);
  assign icp_index        = {band, 4'(n - 5'd8)};

  // next state
  always_comb begin
    next = state;
    if (!cfg_enable)
      next = RESET;
    else if (state != RESET && state != PRESET && cfg_n != n)
      next = PRESET;
    else
      case (state)
        RESET:   next = PRESET;
        PRESET:  if (window_done && preset_edge && n_ready) next = SEARCH;
                 else if (overdue && !window_done)          next = HOLD;
        SEARCH:  if (window_done && bit_index == 2'd0)      next = CHOOSE;
                 else if (overdue && !window_done)          next = HOLD;
        CHOOSE:  if (long_done && (upper || band == 4'd15))  next = SETTLE;
                 else if (overdue && !window_done)          next = HOLD;
        SETTLE:  if (pump_on && long_done && near && lock_run == 3'd3)  next = LOCKED;
                 else if (pump_on && long_done && settle_windows == 3'd7) next = FAIL;
                 else if (overdue && !window_done)          next = HOLD;
        LOCKED:  if (missing)                               next = HOLD;
                 else if (long_done && far)                 next = PRESET;
        HOLD:    if (good && good_cleared)                  next = from_locked ? LOCKED : PRESET;
        default: next = state;
      endcase
  end

  assign starting      = next != state;
  assign watch_restart = starting && next == PRESET;

  // keep the search's bit on a count below 8 N, then try the next bit down
  always_comb begin
    band_next = band;
    if (window_count >= short_target) band_next[bit_index] = 1'b0;
    if (bit_index != 2'd0)            band_next[bit_index - 2'd1] = 1'b1;
  end

  // state and working registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= RESET;
      band           <= 4'd0;
      n              <= 5'd16;
      icp            <= 5'd0;
      entry_wait     <= 4'd0;
      preset_edge    <= 1'b0;
      bit_index      <= 2'd3;
      upper          <= 1'b0;
      error_lower    <= '0;
      icp_asked      <= 1'b0;
      icp_loaded     <= 1'b0;
      pump_on        <= 1'b0;
      lock_run       <= 3'd0;
      settle_windows <= 3'd0;
      from_locked    <= 1'b0;
      good_cleared   <= 1'b0;
      icp_request    <= 1'b0;
    end else begin
      state         <= next;
      icp_request   <= 1'b0;

      // reset and preset
      if (next != RESET && next != PRESET) entry_wait <= 4'd0;
      else if (starting)                   entry_wait <= 4'd0;
      else if (entry_wait != 4'd15)        entry_wait <= entry_wait + 1'b1;

      // Take a new N only once restart has been seen high, so the divider never counts with it.
      if ((state == RESET || state == PRESET) && entry_wait == 4'd15 && restart_seen) n <= cfg_n;

      if (next == PRESET && starting) begin
        band        <= 4'd8;
        bit_index   <= 2'd3;
        preset_edge <= 1'b0;
      end else if (state == PRESET && !n_ready) begin
        preset_edge <= 1'b0;
      end else if (state == PRESET && window_done) begin
        preset_edge <= 1'b1;
      end

      // successive approximation
      if (state == SEARCH && window_done) begin
        band <= band_next;
        if (bit_index != 2'd0) bit_index <= bit_index - 2'd1;
      end

      // choose between the band and the next one up
      if (next == CHOOSE && starting) begin
        upper <= 1'b0;
      end else if (state == CHOOSE && long_done && !upper) begin
        error_lower <= error;
        if (band != 4'd15) begin
          band  <= band + 1'b1;
          upper <= 1'b1;
        end
      end else if (state == CHOOSE && long_done && upper) begin
        if (error >= error_lower) band <= band - 1'b1;
      end

      // settle: load the pump code, release preset and restart, then count long windows
      if (next != SETTLE) begin
        icp_asked      <= 1'b0;
        icp_loaded     <= 1'b0;
        pump_on        <= 1'b0;
        lock_run       <= 3'd0;
        settle_windows <= 3'd0;
      end else begin
        if (!icp_asked) begin
          icp_request <= 1'b1;
          icp_asked   <= 1'b1;
        end
        if (icp_valid && icp_asked && !icp_loaded) begin
          icp        <= icp_word;
          icp_loaded <= 1'b1;
        end
        if (icp_loaded && !restart_seen && !pump_on) pump_on <= 1'b1;
        if (pump_on && long_done) begin
          settle_windows <= settle_windows + 1'b1;
          lock_run       <= near ? lock_run + 1'b1 : 3'd0;
        end
      end

      // hold and resume
      if (next == HOLD && starting) begin
        from_locked  <= state == LOCKED;
        good_cleared <= 1'b0;
      end else if (state == HOLD && !good) begin
        good_cleared <= 1'b1;
      end
    end

  // Restart the long windows at a band change, at pump on and on a resume. A clear on a window
  // edge counts the window that starts there.
  assign lock_clear = (state == SEARCH && window_done && bit_index == 2'd0)
                   || (state == CHOOSE && long_done && !upper && band != 4'd15)
                   || (state == SETTLE && icp_loaded && !restart_seen && !pump_on)
                   || (state == HOLD && next == LOCKED);

  // Outputs are registered from the next state, so the analog blocks never see a decode glitch.
  // On the way out of a hold from LOCKED, hold stays high for the first eight cycles of RESET or
  // PRESET, so the reference domain sees the restart request before the hold drops.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable          <= 1'b0;
      preset          <= 1'b1;
      pump_allowed    <= 1'b0;
      guard           <= 1'b0;
      restart_request <= 1'b1;
      hold            <= 1'b0;
      resume_armed    <= 1'b0;
      monitor_enable  <= 1'b0;
      rstb            <= 1'b0;
      lock            <= 1'b0;
      cal_fail        <= 1'b0;
      ref_lost        <= 1'b0;
    end else begin
      enable          <= next != RESET;
      preset          <= next == HOLD ? preset : next == SETTLE ? !icp_loaded : next != LOCKED;
      pump_allowed    <= next == LOCKED || (next == SETTLE && pump_on);
      guard           <= next == LOCKED || (next == HOLD && hold_from_locked);
      restart_request <= next == SETTLE ? !icp_loaded
                       : !(next == LOCKED || (next == HOLD && hold_from_locked));
      hold            <= next == HOLD
                       || ((next == RESET || next == PRESET) && hold && !starting && entry_wait < 4'd8)
                       || ((next == RESET || next == PRESET) && hold && starting && hold_from_locked);
      resume_armed    <= next == LOCKED || (next == HOLD && hold_from_locked)
                       || ((next == RESET || next == PRESET) && resume_armed && hold && entry_wait < 4'd8);
      monitor_enable  <= next == LOCKED;
      rstb            <= next == LOCKED || (next == HOLD && rstb);
      lock            <= next == LOCKED;
      cal_fail        <= next == FAIL;
      ref_lost        <= next == HOLD;
    end

endmodule
