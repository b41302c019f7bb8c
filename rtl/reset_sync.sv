// Reset synchroniser

`timescale 1ns / 1ps

module reset_sync #(
  parameter bit FALLING = 1'b0
) (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);

  logic meta;

  // assert at once, release on the second edge
  if (FALLING) begin : g_falling
    always_ff @(negedge clk or negedge arst_n)
      if (!arst_n) {rst_n, meta} <= 2'b00;
      else         {rst_n, meta} <= {meta, 1'b1};
  end else begin : g_rising
    always_ff @(posedge clk or negedge arst_n)
      if (!arst_n) {rst_n, meta} <= 2'b00;
      else         {rst_n, meta} <= {meta, 1'b1};
  end

endmodule
