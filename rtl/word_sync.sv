// Toggle handshake for a word

`timescale 1ns / 1ps

module word_sync #(
  parameter int         WIDTH      = 8,
  parameter [WIDTH-1:0] RESET_WORD = '0,
  parameter bit         MIRROR     = 1'b0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic             send,
  input  logic [WIDTH-1:0] src_word,
  output logic             busy,

  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_word,
  output logic             dst_valid
);

  logic [WIDTH-1:0] held;
  logic             request;
  logic             launch;
  logic             request_dst;
  logic             request_seen;
  logic             acknowledge_src;

  // A mirror sends whenever its word differs from the last one sent.
  assign launch = (MIRROR ? src_word != held : send) && !busy;

  // launch on the source clock
  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      held    <= RESET_WORD;
      request <= 1'b0;
    end else if (launch) begin
      held    <= src_word;
      request <= ~request;
    end

  assign busy = request != acknowledge_src;

  // The held word is stable from the toggle until the acknowledge returns, so only the toggle is synchronised.
  bit_sync request_sync (.clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_dst));

  // capture on the destination clock
  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      request_seen <= 1'b0;
      dst_word     <= RESET_WORD;
      dst_valid    <= 1'b0;
    end else begin
      request_seen <= request_dst;
      dst_valid    <= request_dst != request_seen;
      if (request_dst != request_seen) dst_word <= held;
    end

  // return the acknowledge
  bit_sync acknowledge_sync (.clk(src_clk), .rst_n(src_rst_n), .d(request_seen), .q(acknowledge_src));

endmodule
