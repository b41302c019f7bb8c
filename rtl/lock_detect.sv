// Long window accumulator and lock test

`timescale 1ns / 1ps

module lock_detect #(
  parameter int WIDTH      = 12,
  parameter int LONG_WIDTH = 15
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  clear,
  input  logic                  window_done,
  input  logic [WIDTH-1:0]      window_count,
  input  logic [LONG_WIDTH-1:0] target,
  output logic                  long_done,
  output logic [LONG_WIDTH-1:0] long_count,
  output logic [LONG_WIDTH-1:0] error,
  output logic                  near,
  output logic                  far
);

  logic                  started;
  logic [2:0]            phase;
  logic [LONG_WIDTH-1:0] sum;

  // Eight short windows make one long window. A clear that lands on a window edge starts
  // counting there, and any other clear drops the partial window that follows it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started <= 1'b0;
      phase   <= '0;
      sum     <= '0;
    end else if (clear) begin
      started <= window_done;
      phase   <= '0;
      sum     <= '0;
    end else if (window_done) begin
      started <= 1'b1;
      if (started) begin
        phase <= phase + 1'b1;
        sum   <= (phase == 3'd7) ? '0 : long_count;
      end
    end

  // close the long window
  assign long_done  = window_done && started && phase == 3'd7;
  assign long_count = sum + LONG_WIDTH'(window_count);

  // compare with 64 N
  assign error = (long_count > target) ? long_count - target : target - long_count;
  assign near  = error <= LONG_WIDTH'(1);
  assign far   = error >= LONG_WIDTH'(3);

endmodule
