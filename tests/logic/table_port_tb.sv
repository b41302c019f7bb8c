// Pump table read port test

`timescale 1ns / 1ps

module table_port_tb;

  `include "pump_table_flat.svh"

  logic        pclk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [11:0] paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        cfg_enable;
  logic [4:0]  cfg_n;
  logic        table_request = 1'b0;
  logic [7:0]  table_index = '0;
  logic        table_reply;
  logic [4:0]  table_word;
  logic [6:0]  freq;
  logic [2:0]  dmode;
  logic        load;

  integer      failures = 0;
  integer      checks = 0;

  apb_regs registers (
    .pclk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .cfg_enable, .cfg_n, .status(10'd0),
    .table_request, .table_index, .table_reply, .table_word,
    .rstb_seen(1'b0), .ack_seen(1'b0), .freq, .dmode, .load
  );

  always #2.5 pclk = ~pclk;

  function automatic logic [4:0] reset_entry(input int band, input int ratio);
    return PUMP_TABLE_FLAT[(band * 9 + ratio) * 5 +: 5];
  endfunction

  function automatic logic [11:0] icp_address(input int band, input int ratio);
    return {2'b01, 4'(band), 4'(ratio), 2'b00};
  endfunction

  task automatic check(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL: %s", what);
    end else begin
      $display("pass: %s", what);
    end
  endtask

  // Drive one look-up request, optionally in the setup cycle of an APB read.
  task automatic lookup(input int band, input int ratio, input bit with_read,
                        input int read_band, input int read_ratio,
                        output int reply_delay, output logic [4:0] word);
    @(negedge pclk);
    table_index   = {4'(band), 4'(ratio)};
    table_request = 1'b1;
    if (with_read) begin
      psel   = 1'b1;
      pwrite = 1'b0;
      paddr  = icp_address(read_band, read_ratio);
    end
    @(negedge pclk);
    table_request = 1'b0;
    if (with_read) penable = 1'b1;
    reply_delay = 1;
    while (!table_reply && reply_delay < 8) begin
      @(negedge pclk);
      psel    = 1'b0;
      penable = 1'b0;
      reply_delay++;
    end
    word = table_word;
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic bus_write(input logic [11:0] address, input logic [31:0] data);
    @(negedge pclk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(negedge pclk);
    penable = 1'b1;
    @(negedge pclk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  initial begin
    int          delay;
    logic [4:0]  word;
    logic [31:0] bus_word;

    // reset with the clock running
    repeat (3) @(negedge pclk);
    rst_n = 1'b1;
    repeat (2) @(negedge pclk);

    // look-up alone, answered on the next edge
    lookup(3, 2, 1'b0, 0, 0, delay, word);
    check(delay == 1, $sformatf("look-up alone replies after %0d cycle(s)", delay));
    check(word == reset_entry(3, 2), $sformatf("look-up of (3, 2) gives %0d, reset value %0d",
                                               word, reset_entry(3, 2)));

    // look-up in the setup cycle of an ICP read waits one cycle
    lookup(15, 8, 1'b1, 0, 0, delay, word);
    bus_word = prdata;
    check(delay == 2, $sformatf("look-up beside an ICP read replies after %0d cycles", delay));
    check(word == reset_entry(15, 8), $sformatf("delayed look-up of (15, 8) gives %0d, reset value %0d",
                                                word, reset_entry(15, 8)));
    check(bus_word == 32'(reset_entry(0, 0)), $sformatf("ICP read of (0, 0) beside a look-up gives %0d, reset value %0d",
                                                        bus_word, reset_entry(0, 0)));

    // a written entry reaches both readers
    bus_write(icp_address(9, 4), 32'd23);
    lookup(9, 4, 1'b0, 0, 0, delay, word);
    check(word == 5'd23, $sformatf("look-up after a write gives %0d, written 23", word));
    lookup(0, 0, 1'b1, 9, 4, delay, word);
    check(prdata == 32'd23, $sformatf("ICP read after a write gives %0d, written 23", prdata));
    check(word == reset_entry(0, 0), $sformatf("look-up of (0, 0) beside that read gives %0d", word));

    // reset loads the generated table again
    @(negedge pclk);
    rst_n = 1'b0;
    repeat (2) @(negedge pclk);
    rst_n = 1'b1;
    lookup(9, 4, 1'b0, 0, 0, delay, word);
    check(word == reset_entry(9, 4), $sformatf("look-up after reset gives %0d, reset value %0d",
                                               word, reset_entry(9, 4)));

    $display("table_port checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule
