// Reference monitor

`timescale 1ns / 1ps

module ref_monitor (
  input  logic fb,
  input  logic rst_n,
  input  logic enable,
  input  logic ref_toggle,
  output logic missing
);

  logic       run_n;
  logic       sample;
  logic       previous;
  logic [1:0] warmup;

  // run only while enabled, cleared at once when not
  reset_sync #(.FALLING(1'b1)) run_sync (.clk(fb), .arst_n(rst_n & enable), .rst_n(run_n));

  // Sample the toggle on the falling fb edge, half a reference period from the locked edges.
  bit_sync #(.FALLING(1'b1)) toggle_sync (.clk(fb), .rst_n(run_n), .d(ref_toggle), .q(sample));

  // flag an unchanged sample
  always_ff @(negedge fb or negedge run_n)
    if (!run_n) begin
      previous <= 1'b0;
      warmup   <= '0;
      missing  <= 1'b0;
    end else begin
      previous <= sample;
      if (warmup != 2'd3)                   warmup  <= warmup + 1'b1;
      else if (sample == previous)          missing <= 1'b1;
    end

endmodule
