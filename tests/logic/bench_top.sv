// Controller under test

`timescale 1ns / 1ps

module bench_top #(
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
  input  logic        ack,
  output logic        rstb,
  output logic [6:0]  freq,
  output logic [2:0]  dmode,
  output logic        load,
  output logic [18:0] controls
);

  logic       enable;
  logic [3:0] band;
  logic [4:0] n;
  logic [4:0] icp;
  logic       preset;
  logic       pump_en;
  logic       guard;
  logic       restart;

  peafly_ctrl #(.WINDOW_BITS(WINDOW_BITS)) ctrl (.*);

  // gather the loop's inputs into one word, read once an edge
  assign controls = {enable, band, n, icp, preset, pump_en, guard, restart};

endmodule
