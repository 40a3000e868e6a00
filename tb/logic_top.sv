`timescale 1ns/1ps

module logic_top;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        en = 1'b0;
  logic [2:0]  q_code = 3'd3;
  logic        dec = 1'b0;
  logic [30:0] therm;
  logic        th, tq;
  logic [4:0]  qsel;
  logic [4:0]  trim;
  logic        tone, sfall, sen, busy, done, range_err;
  logic [6:0]  code;

  duitune_ctrl dut (.*);

endmodule
