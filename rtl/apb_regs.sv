// APB register block

`timescale 1ns / 1ps

module apb_regs #(
  parameter int REISSUE_DELAY = 15
) (
  input  logic        pclk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [11:0] paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        cfg_enable,
  output logic [4:0]  cfg_n,
  input  logic [9:0]  status,

  input  logic        table_request,
  input  logic [7:0]  table_index,
  output logic        table_reply,
  output logic [4:0]  table_word,

  input  logic        rstb_seen,
  input  logic        ack_seen,
  output logic [6:0]  freq,
  output logic [2:0]  dmode,
  output logic        load
);

`ifdef PEAFLY_FLAT_TABLE
  // Icarus takes no array parameters, so its testbench passes the same table as one vector.
  `include "pump_table_flat.svh"
  function automatic logic [4:0] table_reset(input int row, input int column);
    return PUMP_TABLE_FLAT[(row * 9 + column) * 5 +: 5];
  endfunction
`else
  `include "pump_table.svh"
  function automatic logic [4:0] table_reset(input int row, input int column);
    return PUMP_TABLE_RESET[row][column];
  endfunction
`endif

  localparam logic [9:0] CTRL   = 10'h000;
  localparam logic [9:0] STATUS = 10'h001;
  localparam logic [9:0] FA     = 10'h002;

  logic [4:0]  pump_table [16][9];
  logic        access;
  logic        is_ctrl;
  logic        is_status;
  logic        is_fa;
  logic        is_icp;
  logic [3:0]  icp_band;
  logic [3:0]  icp_ratio;
  logic        bad_address;
  logic        bad_value;
  logic        error;
  logic        fa_write;
  logic        fa_started;
  logic        adder_ready;
  logic        adder_ready_last;
  logic        adder_busy;
  logic        reissue;
  logic [3:0]  ready_wait;
  logic [31:0] read_word;
  logic        table_write;
  logic        icp_read;
  logic        lookup_waiting;
  logic [3:0]  port_band;
  logic [3:0]  port_ratio;
  logic [4:0]  port_word;

  // decode
  assign access    = psel && penable;
  assign is_ctrl   = paddr[11:2] == CTRL;
  assign is_status = paddr[11:2] == STATUS;
  assign is_fa     = paddr[11:2] == FA;
  assign is_icp    = paddr[11:10] == 2'b01;
  assign icp_band  = paddr[9:6];
  assign icp_ratio = paddr[5:2];

  assign bad_address = !(is_ctrl || is_status || is_fa || (is_icp && icp_ratio <= 4'd8))
                    || (pwrite && is_status);

  assign bad_value = pwrite && ((is_ctrl && (pwdata[12:8] < 5'd8 || pwdata[12:8] > 5'd16))
                             || (is_fa   && (pwdata[6:0] < 7'd16 || pwdata[6:0] > 7'd64))
                             || (is_icp  && pwdata[4:0] == 5'd0));

  assign error = bad_address || bad_value;

  // The adder counts as ready a few cycles after its reset is seen released, because a load toggle
  // that reached it while still in reset would be acknowledged without taking the words.
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n)                       ready_wait <= '0;
    else if (!rstb_seen)              ready_wait <= '0;
    else if (ready_wait != 4'(REISSUE_DELAY)) ready_wait <= ready_wait + 1'b1;

  assign adder_ready = rstb_seen && ready_wait == 4'(REISSUE_DELAY);
  assign adder_busy  = adder_ready && ack_seen != load;

  // stall an FA write until ack follows load
  assign fa_write = access && pwrite && is_fa && !error;
  assign pready   = !(fa_write && (adder_busy || (!fa_started && adder_ready)));
  assign pslverr  = access && pready && error;

  // write registers
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      cfg_enable <= 1'b0;
      cfg_n      <= 5'd16;
      freq       <= 7'd16;
      dmode      <= 3'd0;
      load       <= 1'b0;
      fa_started <= 1'b0;
    end else begin
      if (access && pwrite && !error && is_ctrl) begin
        cfg_enable <= pwdata[0];
        cfg_n      <= pwdata[12:8];
      end

      if (fa_write && !fa_started && !adder_busy) begin
        freq  <= pwdata[6:0];
        dmode <= pwdata[10:8];
        if (adder_ready) begin
          load       <= ~load;
          fa_started <= 1'b1;
        end
      end else if (fa_started && !adder_busy) begin
        fa_started <= 1'b0;
      end else if (reissue && !adder_busy && !fa_write) begin
        load <= ~load;
      end
    end

  // re-issue the words after every adder reset
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      adder_ready_last <= 1'b0;
      reissue          <= 1'b0;
    end else begin
      adder_ready_last <= adder_ready;
      if (adder_ready && !adder_ready_last)               reissue <= 1'b1;
      else if (!adder_ready)                              reissue <= 1'b0;
      else if (fa_write && !fa_started && !adder_busy)    reissue <= 1'b0;
      else if (reissue && !adder_busy && !fa_write)       reissue <= 1'b0;
    end

  // The table loads its reset values on the pclk edges that the bus reset spans, which its
  // synchroniser holds for two edges after rst_n rises. Plain flops with the reset value folded
  // into the write enable are far smaller than set-reset flops, each with a tie cell.
  assign table_write = access && pwrite && !error && is_icp;

  always_ff @(posedge pclk)
    if (!rst_n) begin
      for (int band = 0; band < 16; band++)
        for (int ratio = 0; ratio < 9; ratio++)
          pump_table[band][ratio] <= table_reset(band, ratio);
    end else if (table_write) begin
      pump_table[icp_band][icp_ratio] <= pwdata[4:0];
    end

  // One read port serves the APB read and the sequencer's look-up. The APB read takes it in its
  // setup cycle, and a look-up that meets it waits one cycle, which the handshake absorbs.
  assign icp_read   = psel && !penable && !pwrite && is_icp;
  assign port_band  = icp_read ? icp_band  : table_index[7:4];
  assign port_ratio = icp_read ? icp_ratio : table_index[3:0];

  assign port_word  = pump_table[port_band][port_ratio];

  // serve the sequencer's pump table look-up
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      lookup_waiting <= 1'b0;
      table_reply    <= 1'b0;
      table_word     <= 5'd0;
    end else begin
      table_reply <= 1'b0;
      if ((table_request || lookup_waiting) && !icp_read) begin
        lookup_waiting <= 1'b0;
        table_reply    <= 1'b1;
        table_word     <= port_word;
      end else if (table_request) begin
        lookup_waiting <= 1'b1;
      end
    end

  // read back
  assign read_word = is_ctrl   ? {19'd0, cfg_n, 7'd0, cfg_enable}
                   : is_status ? {13'd0, status[9:7], 4'd0, status[6:3], 5'd0, status[2:0]}
                   : is_fa     ? {21'd0, dmode, 1'b0, freq}
                   : is_icp && icp_ratio <= 4'd8 ? {27'd0, port_word}
                   : '0;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n)                     prdata <= '0;
    else if (psel && !penable)      prdata <= pwrite ? '0 : read_word;

endmodule
