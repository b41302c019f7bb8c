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
  logic       toggle_meta;
  logic       toggle_seen;
  logic [1:0] warmup;

  // run only while enabled, cleared at once when not
  reset_sync #(.FALLING(1'b1)) run_sync (.clk(fb), .arst_n(rst_n & enable), .rst_n(run_n));

  // Sample the toggle on the falling fb edge, half a reference period from the locked edges.
  always_ff @(negedge fb or negedge run_n)
    if (!run_n) {toggle_seen, toggle_meta} <= 2'b00;
    else        {toggle_seen, toggle_meta} <= {toggle_meta, ref_toggle};

  // Flag two equal samples at the next fall, so the pump stops after two lone fb edges. The
  // first flop gets a whole fb period to settle before the compare takes it.
  always_ff @(negedge fb or negedge run_n)
    if (!run_n) begin
      warmup  <= '0;
      missing <= 1'b0;
    end else if (warmup != 2'd3) begin
      warmup  <= warmup + 1'b1;
    end else if (toggle_meta == toggle_seen) begin
      missing <= 1'b1;
    end

endmodule
