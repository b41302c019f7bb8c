// Reset test

`timescale 1ns / 1ps

module reset_tb;

  logic        rst_n = 1'b1;
  logic        ref_clk = 1'b0;
  logic        fb = 1'b0;
  logic        ctlclk = 1'b0;
  logic        pclk = 1'b0;
  logic        clocks_on = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [11:0] paddr = '0;
  logic [31:0] pwdata = '0;
  logic        ack = 1'b0;

  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        enable;
  logic [3:0]  band;
  logic [4:0]  n;
  logic [4:0]  icp;
  logic        preset;
  logic        pump_en;
  logic        guard;
  logic        restart;
  logic        rstb;
  logic [6:0]  freq;
  logic [2:0]  dmode;
  logic        load;

  integer      unknowns = 0;

  peafly_ctrl ctrl (.*);

  // clocks, once started
  always #2   if (clocks_on) ref_clk = ~ref_clk;
  always #2.1 if (clocks_on) fb      = ~fb;
  always #8   if (clocks_on) ctlclk  = ~ctlclk;
  always #2.5 if (clocks_on) pclk    = ~pclk;

  // count every output bit that is X or Z
  task automatic count_unknowns(input string when);
    logic [71:0] outputs;
    integer      found;
    outputs = {prdata, pready, pslverr, enable, band, n, icp, preset, pump_en, guard, restart,
               rstb, freq, dmode, load};
    found = 0;
    for (int k = 0; k < 72; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) found++;
    $display("%s: %0d of 72 output bits unknown", when, found);
    unknowns += found;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #2 count_unknowns("in reset, no clocks");
    clocks_on = 1'b1;
    #100 count_unknowns("in reset, clocks running");
    rst_n = 1'b1;
    #400 count_unknowns("after reset");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
