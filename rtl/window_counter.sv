// Window counter and reference watchdog

`timescale 1ns / 1ps

module window_counter #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             window_msb,
  input  logic             ref_beat,
  input  logic             watch_restart,
  output logic             window_done,
  output logic [WIDTH-1:0] window_count,
  output logic             overdue
);

  logic             msb;
  logic             msb_last;
  logic [WIDTH-1:0] running;
  logic [WIDTH-1:0] limit;
  logic             learned;
  logic             beat;
  logic             beat_last;
  logic [5:0]       silence;

  // cross the window edge
  bit_sync msb_sync (.clk(clk), .rst_n(rst_n), .d(window_msb), .q(msb));

  // count ctlclk cycles between rising edges
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      msb_last     <= 1'b0;
      running      <= '0;
      window_done  <= 1'b0;
      window_count <= '0;
    end else begin
      msb_last    <= msb;
      window_done <= msb && !msb_last;
      if ((msb && !msb_last) || watch_restart) begin
        running      <= '0;
        window_count <= (running == '1) ? running : running + 1'b1;
      end else if (running != '1) begin
        running <= running + 1'b1;
      end
    end

  // The limit is twice the last window's count, because ctlclk runs anywhere from 40 MHz to the top
  // band's rate during the search. It stays at full scale after a restart until a whole window has
  // been counted, since the first edge closes a partial one.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      limit   <= '1;
      learned <= 1'b0;
    end else if (watch_restart) begin
      limit   <= '1;
      learned <= 1'b0;
    end else if (window_done) begin
      learned <= 1'b1;
      if (learned) limit <= window_count[WIDTH-1] ? '1 : {window_count[WIDTH-2:0], 1'b0};
    end

  // A gap shorter than a window only stretches it, so a slower reference bit (16 cycles high,
  // 16 low) is also watched. It changes at least every 64 ns, and 32 cycles of ctlclk outlast
  // that down to a 500 MHz VCO.
  bit_sync beat_sync (.clk(clk), .rst_n(rst_n), .d(ref_beat), .q(beat));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      beat_last <= 1'b0;
      silence   <= '0;
    end else begin
      beat_last <= beat;
      if (beat != beat_last || watch_restart) silence <= '0;
      else if (silence != 6'd32)              silence <= silence + 1'b1;
    end

  // flag a missing window edge or a silent reference
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)             overdue <= 1'b0;
    else if (watch_restart) overdue <= 1'b0;
    else                    overdue <= !window_done && (running >= limit || silence == 6'd32);

endmodule
