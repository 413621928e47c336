// A stand-in for the model in the tests of the March bench (tests/test_model_bench.py): a plain
// 16 x 16 memory with the model's pins that returns bit 5 inverted on one read, the read numbered
// by +bad_read=N (counted from 1; 0: none), so that the bench's error count has a known answer.
`timescale 1ns / 1ps
module sram16x16_rn (input CLK, input [3:0] A, input WE, input [15:0] D, output reg [15:0] Q,
                     input [3:0] SES);
  reg [15:0] mem [0:15];
  integer bad = 0, n = 0;
  initial if (!$value$plusargs("bad_read=%d", bad)) $fatal(1, "+bad_read missing");
  // A, WE and D taken at CLK's fall, as the model takes them; Q 2 ns later
  always @(negedge CLK) begin
    if (WE) mem[A] = D;
    else begin
      n = n + 1;
      Q <= #2 (n == bad) ? mem[A] ^ 16'h0020 : mem[A];
    end
  end
endmodule
