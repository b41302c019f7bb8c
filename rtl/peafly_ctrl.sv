// peafly controller

`timescale 1ns / 1ps

module peafly_ctrl #(
  parameter int WINDOW_BITS = 8
) (
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        fb,
  input  logic        ctlclk,

  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [11:0] paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        enable,
  output logic [3:0]  band,
  output logic [4:0]  n,
  output logic [4:0]  icp,
  output logic        preset,
  output logic        pump_en,
  output logic        guard,
  output logic        restart,

  input  logic        ack,
  output logic        rstb,
  output logic [6:0]  freq,
  output logic [2:0]  dmode,
  output logic        load
);

  localparam int WIDTH      = WINDOW_BITS + 4;
  localparam int LONG_WIDTH = WINDOW_BITS + 7;

  logic                  ref_rst_n;
  logic                  ctl_rst_n;
  logic                  bus_rst_n;

  logic                  window_msb;
  logic                  ref_beat;
  logic                  ref_toggle;
  logic                  good_ref;
  logic                  pump_resume;
  logic                  good;
  logic                  restart_seen;
  logic                  missing_fb;
  logic                  missing;

  logic                  window_done;
  logic [WIDTH-1:0]      window_count;
  logic                  overdue;
  logic                  watch_restart;
  logic                  lock_clear;
  logic [LONG_WIDTH-1:0] long_target;
  logic                  long_done;
  logic [LONG_WIDTH-1:0] long_count;
  logic [LONG_WIDTH-1:0] error;
  logic                  near;
  logic                  far;

  logic                  cfg_enable_bus;
  logic [4:0]            cfg_n_bus;
  logic                  cfg_enable;
  logic [4:0]            cfg_n;
  logic                  cfg_valid;
  logic                  cfg_busy;

  logic [2:0]            state;
  logic                  pump_allowed;
  logic                  restart_request;
  logic                  hold;
  logic                  resume_armed;
  logic                  monitor_enable;
  logic                  lock;
  logic                  cal_fail;
  logic                  ref_lost;
  logic [9:0]            status_ctl;
  logic [9:0]            status_bus;
  logic                  status_valid;
  logic                  status_busy;

  logic                  icp_request;
  logic [7:0]            icp_index;
  logic                  icp_request_busy;
  logic                  table_request;
  logic [7:0]            table_index;
  logic                  table_reply;
  logic [4:0]            table_word;
  logic                  table_busy;
  logic                  icp_valid;
  logic [4:0]            icp_word;

  logic                  rstb_seen;
  logic                  ack_seen;

  // resets, one a clock
  reset_sync ref_reset (.clk(ref_clk), .arst_n(rst_n), .rst_n(ref_rst_n));
  reset_sync ctl_reset (.clk(ctlclk),  .arst_n(rst_n), .rst_n(ctl_rst_n));
  reset_sync bus_reset (.clk(pclk),    .arst_n(rst_n), .rst_n(bus_rst_n));

  // reference domain
  ref_domain #(.WINDOW_BITS(WINDOW_BITS)) reference (
    .ref_clk, .rst_n(ref_rst_n),
    .hold, .restart_request, .resume_armed,
    .window_msb, .ref_beat, .ref_toggle, .good(good_ref), .restart, .pump_resume
  );

  // reference monitor on fb
  ref_monitor monitor (
    .fb, .rst_n, .enable(monitor_enable), .ref_toggle, .missing(missing_fb)
  );

  // into ctlclk
  bit_sync good_sync    (.clk(ctlclk), .rst_n(ctl_rst_n), .d(good_ref),   .q(good));
  bit_sync missing_sync (.clk(ctlclk), .rst_n(ctl_rst_n), .d(missing_fb), .q(missing));
  bit_sync #(.RESET_VALUE(1'b1)) restart_sync (
    .clk(ctlclk), .rst_n(ctl_rst_n), .d(restart), .q(restart_seen)
  );

  // windows and lock
  window_counter #(.WIDTH(WIDTH)) windows (
    .clk(ctlclk), .rst_n(ctl_rst_n), .window_msb, .ref_beat, .watch_restart,
    .window_done, .window_count, .overdue
  );

  lock_detect #(.WIDTH(WIDTH), .LONG_WIDTH(LONG_WIDTH)) lock_test (
    .clk(ctlclk), .rst_n(ctl_rst_n), .clear(lock_clear), .window_done, .window_count,
    .target(long_target), .long_done, .long_count, .error, .near, .far
  );

  // sequencer
  sequencer #(.WINDOW_BITS(WINDOW_BITS), .WIDTH(WIDTH), .LONG_WIDTH(LONG_WIDTH)) control (
    .clk(ctlclk), .rst_n(ctl_rst_n),
    .cfg_enable, .cfg_n,
    .window_done, .window_count, .overdue, .watch_restart,
    .lock_clear, .long_target, .long_done, .error, .near, .far,
    .good, .missing, .restart_seen,
    .icp_request, .icp_index, .icp_valid, .icp_word,
    .state, .enable, .band, .n, .icp, .preset, .pump_allowed, .guard,
    .restart_request, .hold, .resume_armed, .monitor_enable, .rstb,
    .lock, .cal_fail, .ref_lost
  );

  // The monitor stops the pump in the fb domain, long before HOLD reaches the pins through
  // ctlclk. The resume path turns it on from the reference domain, only in a hold from LOCKED.
  assign pump_en = (pump_allowed && !missing_fb) || (pump_resume && guard);

  // CTRL to ctlclk
  word_sync #(.WIDTH(6), .RESET_WORD(6'b0_10000), .MIRROR(1'b1)) cfg_sync (
    .src_clk(pclk), .src_rst_n(bus_rst_n), .send(1'b0), .src_word({cfg_enable_bus, cfg_n_bus}),
    .busy(cfg_busy),
    .dst_clk(ctlclk), .dst_rst_n(ctl_rst_n), .dst_word({cfg_enable, cfg_n}), .dst_valid(cfg_valid)
  );

  // STATUS to pclk
  assign status_ctl = {state, band, ref_lost, cal_fail, lock};

  word_sync #(.WIDTH(10), .MIRROR(1'b1)) status_sync (
    .src_clk(ctlclk), .src_rst_n(ctl_rst_n), .send(1'b0), .src_word(status_ctl), .busy(status_busy),
    .dst_clk(pclk), .dst_rst_n(bus_rst_n), .dst_word(status_bus), .dst_valid(status_valid)
  );

  // pump table look-up, there and back
  word_sync #(.WIDTH(8)) icp_index_sync (
    .src_clk(ctlclk), .src_rst_n(ctl_rst_n), .send(icp_request), .src_word(icp_index),
    .busy(icp_request_busy),
    .dst_clk(pclk), .dst_rst_n(bus_rst_n), .dst_word(table_index), .dst_valid(table_request)
  );

  word_sync #(.WIDTH(5)) icp_word_sync (
    .src_clk(pclk), .src_rst_n(bus_rst_n), .send(table_reply), .src_word(table_word),
    .busy(table_busy),
    .dst_clk(ctlclk), .dst_rst_n(ctl_rst_n), .dst_word(icp_word), .dst_valid(icp_valid)
  );

  // adder handshake into pclk
  bit_sync rstb_sync (.clk(pclk), .rst_n(bus_rst_n), .d(rstb), .q(rstb_seen));
  bit_sync ack_sync  (.clk(pclk), .rst_n(bus_rst_n), .d(ack),  .q(ack_seen));

  // registers
  apb_regs registers (
    .pclk, .rst_n(bus_rst_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .cfg_enable(cfg_enable_bus), .cfg_n(cfg_n_bus), .status(status_bus),
    .table_request, .table_index, .table_reply, .table_word,
    .rstb_seen, .ack_seen, .freq, .dmode, .load
  );

endmodule
