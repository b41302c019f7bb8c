// Reference clock domain

`timescale 1ns / 1ps

module ref_domain #(
  parameter int WINDOW_BITS = 8
) (
  input  logic ref_clk,
  input  logic rst_n,

  input  logic hold,
  input  logic restart_request,
  input  logic resume_armed,

  output logic window_msb,
  output logic ref_beat,
  output logic ref_toggle,
  output logic good,
  output logic restart,
  output logic pump_resume
);

  logic [WINDOW_BITS-1:0] window;
  logic [2:0]             good_edges;
  logic                   hold_ref;
  logic                   request_ref;
  logic                   armed_ref;

  // count reference cycles
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) window <= '0;
    else        window <= window + 1'b1;

  assign window_msb = window[WINDOW_BITS-1];
  assign ref_beat   = window[4];
  assign ref_toggle = window[0];

  // bring in the sequencer's requests
  bit_sync hold_sync    (.clk(ref_clk), .rst_n(rst_n), .d(hold),            .q(hold_ref));
  bit_sync armed_sync   (.clk(ref_clk), .rst_n(rst_n), .d(resume_armed),    .q(armed_ref));
  bit_sync #(.RESET_VALUE(1'b1)) request_sync (
    .clk(ref_clk), .rst_n(rst_n), .d(restart_request), .q(request_ref)
  );

  // count good edges while held
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)                good_edges <= '0;
    else if (!hold_ref)        good_edges <= '0;
    else if (good_edges != 3'd6) good_edges <= good_edges + 1'b1;

  // A resume from LOCKED releases restart here on the fourth good edge, which keeps the
  // sequencer's latency out of the relock. The next edge starts the divider.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      restart <= 1'b1;
      good    <= 1'b0;
    end else begin
      restart <= request_ref || (hold_ref && !(armed_ref && good_edges >= 3'd3));
      good    <= hold_ref && good_edges >= 3'd5;
    end

  // Turn the pump on at the falling edge after the divider starts. The guard has ended that edge's
  // lone UP pulse by then, and the first restarted fb edge is compared half a period later.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) pump_resume <= 1'b0;
    else        pump_resume <= hold_ref && armed_ref && good_edges >= 3'd5;

endmodule
