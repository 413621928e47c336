// cosim_top: the March C- controller (rtl/march_cminus.sv) with its ports gathered into one input
// and one output vector, for ngspice's d_cosim (Icarus, simulation = "ivlng"). d_cosim numbers a
// vector's bits from its left end, so both vectors are declared ascending: bit i of the SPICE
// instance's list is din[i] or dout[i].
//   din  [0] clk, [1] rst, [2] start, [3 + b] Q[b]                      (19 bits)
//   dout [0 + b] A[b], [4] WE, [5 + b] D[b], [21] busy, [22] done, [23] fail,
//        [24 + b] fail_addr[b]                                           (28 bits)
`timescale 1ns / 1ps
module cosim_top (
    input  logic [0:18] din,
    output logic [0:27] dout
);
    logic [3:0]  a, fail_addr;
    logic [15:0] d, q;
    logic        we, busy, done, fail;

    for (genvar b = 0; b < 16; b++) begin : g_q
        assign q[b] = din[3 + b];
        assign dout[5 + b] = d[b];
    end
    for (genvar b = 0; b < 4; b++) begin : g_a
        assign dout[b] = a[b];
        assign dout[24 + b] = fail_addr[b];
    end
    assign dout[4]  = we;
    assign dout[21] = busy;
    assign dout[22] = done;
    assign dout[23] = fail;

    march_cminus u_ctl (
        .clk(din[0]), .rst(din[1]), .start(din[2]),
        .A(a), .WE(we), .D(d), .Q(q),
        .busy(busy), .done(done), .fail(fail), .fail_addr(fail_addr)
    );
endmodule
