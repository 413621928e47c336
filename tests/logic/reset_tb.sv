// Reset test of the March C- controller (RTL or the routed netlist with the kit's cell models):
// from power-up (every register unknown) with the clock running, rst held high for 4 edges and
// start low, while Q, the macro's output, stays unknown as it is before the macro's first read.
// Every output bit is checked for X or Z at the falling edge after each of the last two reset
// edges and after each of 8 idle edges that follow reset. Printed:
//   UNKNOWN <output> at <time>          for each output bit unknown at a check (first time only)
//   RESULT unknown_outputs=N checks=C   N: the output bits that were ever unknown
`timescale 1ns/1ps
module reset_tb;
    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        start = 1'b0;
    wire  [3:0]  A;
    wire         WE;
    wire  [15:0] D;
    logic [15:0] Q = 16'bx;
    wire         busy, done, fail;
    wire  [3:0]  fail_addr;
    wire  [27:0] outs = {A, WE, D, busy, done, fail, fail_addr};
    logic [27:0] seen = '0;
    int          checks = 0;

    always #10 clk = ~clk;

    march_cminus dut (.clk(clk), .rst(rst), .start(start), .A(A), .WE(WE), .D(D), .Q(Q),
                      .busy(busy), .done(done), .fail(fail), .fail_addr(fail_addr));

    function automatic string bit_name(input int i);
        // outs = {A[3:0], WE, D[15:0], busy, done, fail, fail_addr[3:0]}, bit 27 first
        if (i >= 24) return $sformatf("A[%0d]", i - 24);
        if (i == 23) return "WE";
        if (i >= 7)  return $sformatf("D[%0d]", i - 7);
        if (i == 6)  return "busy";
        if (i == 5)  return "done";
        if (i == 4)  return "fail";
        return $sformatf("fail_addr[%0d]", i);
    endfunction

    task automatic check();
        for (int i = 0; i < 28; i++) begin
            if ((outs[i] !== 1'b0) && (outs[i] !== 1'b1) && !seen[i]) begin
                seen[i] = 1'b1;
                $display("UNKNOWN %s at %0t", bit_name(i), $time);
            end
        end
        checks++;
    endtask

    initial begin
        repeat (2) @(posedge clk);
        repeat (2) begin @(posedge clk); @(negedge clk); check(); end
        rst = 1'b0;
        repeat (8) begin @(posedge clk); @(negedge clk); check(); end
        $display("RESULT unknown_outputs=%0d checks=%0d", $countones(seen), checks);
        $finish;
    end
endmodule
