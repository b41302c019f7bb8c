// Two-flop synchroniser

`timescale 1ns / 1ps

module bit_sync #(
  parameter bit RESET_VALUE = 1'b0,
  parameter bit FALLING     = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic meta;

  if (FALLING) begin : g_falling
    always_ff @(negedge clk or negedge rst_n)
      if (!rst_n) {q, meta} <= {2{RESET_VALUE}};
      else        {q, meta} <= {meta, d};
  end else begin : g_rising
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) {q, meta} <= {2{RESET_VALUE}};
      else        {q, meta} <= {meta, d};
  end

endmodule
