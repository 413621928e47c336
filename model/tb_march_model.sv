// tb_march_model: the full 256-bit March C- on the real-number model, three backgrounds.
//
//   March C-: either(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); either(r0)
//   over the 16 words, with "0" the background word and "1" its inverse, for each background:
//   solid 0 (0x0000), solid 1 (0xFFFF) and the checkerboard (0x5555 in even words, 0xAAAA in odd
//   ones, so that neighbours differ along both the row and the column).
//
// One operation a 20 ns cycle (CLK high for the first 10 ns); the inputs change 1 ns after CLK
// rise, as a controller's registers drive them, and the model takes them at the fall. A read is
// checked 1 ns before the next CLK rise, bit by bit with !==, so an unknown bit counts as an error. Printed at the end:
//   march_errors      wrong or unknown bits over every read of the three runs
//   march_bits_read   bits checked
//   tb_t_access_ns    the latest Q change after the wordline edge (CLK fall + t_wl_ns) in a read
// Plusargs: +ses=<0..15> (the SE setting) and the model's own; +t_wl_ns is read here as well, to
// time Q from the wordline edge.
`timescale 1ns / 1ps

module tb_march_model;
  localparam real T_CYC = 20.0;

  reg         CLK = 1'b1;
  reg  [3:0]  A = 4'd0;
  reg         WE = 1'b0;
  reg  [15:0] D = 16'h0000;
  reg  [3:0]  SES;
  wire [15:0] Q;

  sram16x16_rn dut (.CLK(CLK), .A(A), .WE(WE), .D(D), .Q(Q), .SES(SES));

  // 50 MHz, high first
  always begin
    #(T_CYC / 2) CLK = 1'b0;
    #(T_CYC / 2) CLK = 1'b1;
  end

  integer errors = 0, bits = 0, ses_i;
  real    t_wl, t_neg = -1.0, t_acc = 0.0;

  initial begin
    if (!$value$plusargs("ses=%d", ses_i)) $fatal(1, "tb_march_model: plusarg +ses=<0..15> missing");
    if (ses_i < 0 || ses_i > 15) $fatal(1, "tb_march_model: +ses=%0d is not 0..15", ses_i);
    SES = ses_i[3:0];
    if (!$value$plusargs("t_wl_ns=%f", t_wl)) $fatal(1, "tb_march_model: plusarg +t_wl_ns missing");
  end

  // access at the pins: Q's changes in a read cycle, from the wordline edge
  always @(negedge CLK) t_neg = (WE === 1'b0) ? $realtime : -1.0;
  always @(Q) if (t_neg >= 0.0 && ($realtime - t_neg - t_wl) > t_acc) t_acc = $realtime - t_neg - t_wl;

  // one operation: called 1 ns after a CLK rise; inputs set, taken at the fall; a read checked
  // 1 ns before the next rise; returns 1 ns after that rise
  task automatic op(input bit wr, input [3:0] a, input [15:0] data);
    integer b;
    A = a; WE = wr; D = wr ? data : D;
    @(negedge CLK);
    #(T_CYC / 2 - 1.0);
    if (!wr)
      for (b = 0; b < 16; b = b + 1) begin
        bits = bits + 1;
        if (Q[b] !== data[b]) errors = errors + 1;
      end
    @(posedge CLK);
    #1.0;
  endtask

  function automatic [15:0] bg(input integer kind, input integer a);
    case (kind)
      0: bg = 16'h0000;
      1: bg = 16'hFFFF;
      default: bg = a[0] ? 16'hAAAA : 16'h5555;
    endcase
  endfunction

  task automatic march(input integer kind);
    integer a;
    for (a = 0; a < 16; a = a + 1) op(1, a, bg(kind, a));                        // either(w0)
    for (a = 0; a < 16; a = a + 1) begin op(0, a, bg(kind, a)); op(1, a, ~bg(kind, a)); end  // up(r0,w1)
    for (a = 0; a < 16; a = a + 1) begin op(0, a, ~bg(kind, a)); op(1, a, bg(kind, a)); end  // up(r1,w0)
    for (a = 15; a >= 0; a = a - 1) begin op(0, a, bg(kind, a)); op(1, a, ~bg(kind, a)); end // down(r0,w1)
    for (a = 15; a >= 0; a = a - 1) begin op(0, a, ~bg(kind, a)); op(1, a, bg(kind, a)); end // down(r1,w0)
    for (a = 0; a < 16; a = a + 1) op(0, a, bg(kind, a));                        // either(r0)
  endtask

  initial begin
    #1.0;
    march(0);
    march(1);
    march(2);
    $display("march_errors = %0d", errors);
    $display("march_bits_read = %0d", bits);
    $display("tb_t_access_ns = %0.4f", t_acc);
    $finish;
  end
endmodule
