// pin_timing_tb: the whole March C- run of rtl/march_cminus.sv (three backgrounds, 480 operations)
// against a fault-free 16 x 16 memory that stands in for the macro's pin timing only, in Icarus:
// A, WE and D that change just after CLK rises are taken at CLK's fall of that cycle (the input
// latches close then; docs/conventions.md), and a read's Q is valid T_Q ns after that rise and
// held until the next read. The real-number model takes its inputs at the same fall.
// It prints the controller's fail and fail_addr, where fail rose, and the number of operations.
`timescale 1ns / 1ps
module pin_timing_tb #(
    // ns after the rise: Q0 of the first read crossed VDD/2 13.4 ns after its edge in the tt
    // co-simulation (make cosim, 2026-12-24, sources of b74a439); the flow's budget is 18.5 ns
    parameter real T_Q = 13.4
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

    // one access a cycle, at CLK's fall with the values of this cycle; Q T_Q after the rise
    always @(negedge clk) begin
        if (we) mem[a] = d;
        else q <= #(T_Q - 10.0) mem[a];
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
        $display("T_Q = %0.1f ns: done = %0d, fail = %0d, fail_addr = %0d, busy edges = %0d",
                 T_Q, done, fail, fail_addr, ops);
        $finish;
    end
endmodule
