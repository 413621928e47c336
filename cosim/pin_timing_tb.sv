// pin_timing_tb: the whole March C- run of rtl/march_cminus.sv (three backgrounds, 480 operations)
// against a fault-free 16 x 16 memory that stands in for the macro's pin timing only, in Icarus:
//   MACRO_TIMING = 1  the transistor macro (docs/conventions.md): A, WE and D that change right
//                     after CLK rises are taken in that same cycle (the input latches close once
//                     CLK falls); Q is valid T_Q ns after that rise and held until the next read
//   MACRO_TIMING = 0  the macro's real-number model (docs/controller.md, Interface): A, WE and D
//                     sampled at CLK's rise, Q valid T_Q ns after that edge
// It prints the controller's fail and fail_addr, where fail rose, and the number of operations.
`timescale 1ns / 1ps
module pin_timing_tb #(
    parameter bit  MACRO_TIMING = 1,
    // ns after the rise: Q0 of the first read crossed VDD/2 13.4 ns after its edge in the tt
    // co-simulation (make cosim, 2026-12-24, sources of b74a439); the flow's budget is 18.5 ns.
    // Any value between 10 and 20 ns gives the same result.
    parameter real T_Q = MACRO_TIMING ? 13.4 : 18.5
);
    logic        clk = 1'b1, rst = 1'b1, start = 1'b0;
    logic [3:0]  a, fail_addr;
    logic        we, busy, done, fail;
    logic [15:0] d, q = 16'hFFFF;
    logic [15:0] mem [16];
    int          ops = 0;

    march_cminus u_ctl (.clk, .rst, .start, .A(a), .WE(we), .D(d), .Q(q),
                        .busy, .done, .fail, .fail_addr);

    always #10 clk = ~clk;  // 20 ns cycle, high (precharge) first
    initial for (int i = 0; i < 16; i++) mem[i] = 16'hFFFF;

    // one access a cycle: at CLK's fall with the values of this cycle (macro), or at its rise
    // with the values from before the edge (model: the controller's new values are not yet out)
    task automatic access(input logic [3:0] aa, input logic ww, input logic [15:0] dd,
                          input real wait_ns);
        if (ww) mem[aa] = dd;
        else begin
            #(wait_ns) q = mem[aa];
        end
    endtask
    if (MACRO_TIMING) begin : g_macro
        always @(negedge clk) access(a, we, d, T_Q - 10.0);
    end else begin : g_model
        always @(posedge clk) access(a, we, d, T_Q);
    end

    always @(posedge clk) if (busy) ops++;
    always @(posedge fail)
        $display("fail rose at %0t ps: element M%0d, background %0d, address %0d", $time,
                 u_ctl.elem, u_ctl.bg, u_ctl.addr);
    initial begin
        @(posedge clk); @(posedge clk); #1 rst = 1'b0; start = 1'b1;
        @(posedge clk); #1 start = 1'b0;
        fork
            wait (done);
            #20000 $display("no done within 20 us");
        join_any
        $display("MACRO_TIMING = %0d, T_Q = %0.1f ns: done = %0d, fail = %0d, fail_addr = %0d, busy edges = %0d",
                 MACRO_TIMING, T_Q, done, fail, fail_addr, ops);
        $finish;
    end
endmodule
