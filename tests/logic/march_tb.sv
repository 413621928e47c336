// Self-checking bench of the March C- controller (rtl/march_cminus.sv) around the macro's model
// (sram16x16_rn), through the fault-injecting wrapper (tests/logic/fault_wrap.sv).
// Plusargs: the model's parameters; +ses=N (the macro's sense-enable setting); the wrapper's
// +fault=... ; +expect_fail=0|1 and, with 1, +expect_addr=N (the first failing word).
// It resets the controller, starts one run, waits for done (at most 2000 cycles) and prints
//   RESULT done=D fail=F fail_addr=N ops=K seq_errors=E cycles=C verdict=PASS|FAIL
// A monitor on the macro's pins compares every operation the macro samples with March C- as
// written below in its own notation, for the three backgrounds (solid, solid inverted,
// checkerboard): from the first write after start, 480 operations in a row (A and WE, and D of
// each write), and no further write; seq_errors counts the operations that differ.
// PASS: done rose, fail and fail_addr are as expected, ops = 480 and seq_errors = 0.
`timescale 1ns/1ps
module march_tb;
    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        start = 1'b0;
    logic [3:0]  A, A_m;
    logic        WE, WE_m;
    logic [15:0] D, D_m, Q, Q_m;
    logic [3:0]  SES;
    logic        busy, done, fail;
    logic [3:0]  fail_addr;
    int          ses, expect_fail, expect_addr, cycles;
    logic        ok;

    // March C- in its own notation: direction (U up, D down), then the operations
    string       march_c[6] = '{"Uw0", "Ur0w1", "Ur1w0", "Dr0w1", "Dr1w0", "Ur0"};
    logic        ref_we[$];
    logic [3:0]  ref_a[$];
    logic [15:0] ref_d[$];
    int          ops = 0, seq_errors = 0;
    logic        watching = 1'b0, started = 1'b0;

    // the word that stands for data value v at word a in background b
    function automatic logic [15:0] word_of(input int b, input int a, input int v);
        logic [15:0] w;
        w = (b == 0) ? 16'h0000 : (b == 1) ? 16'hFFFF : ((a % 2) ? 16'h5555 : 16'hAAAA);
        return v ? ~w : w;
    endfunction

    initial begin
        for (int b = 0; b < 3; b++)
            for (int e = 0; e < 6; e++)
                for (int i = 0; i < 16; i++) begin
                    int a;
                    string el;
                    el = march_c[e];
                    a = (el[0] == "D") ? 15 - i : i;
                    for (int k = 1; k < el.len(); k += 2) begin
                        ref_we.push_back(el[k] == "w");
                        ref_a.push_back(a[3:0]);
                        ref_d.push_back(word_of(b, a, el[k + 1] == "1"));
                    end
                end
    end

    // the monitor: what the macro takes at each falling edge
    always @(negedge clk) begin
        if (started && !watching && ops == 0 && WE === 1'b1) watching = 1'b1;
        if (watching) begin
            if (ops < ref_we.size()) begin
                if (WE !== ref_we[ops] || A !== ref_a[ops] || (ref_we[ops] && D !== ref_d[ops]))
                    seq_errors++;
                ops++;
                if (ops == ref_we.size()) watching = 1'b0;
            end
        end else if (ops > 0 && WE !== 1'b0) begin
            seq_errors++;                      // a write after the run's last operation
        end
    end

    always #10 clk = ~clk;     // 20 ns cycle, rising edges at 10, 30, ...

    march_cminus dut (.clk(clk), .rst(rst), .start(start), .A(A), .WE(WE), .D(D), .Q(Q),
                      .busy(busy), .done(done), .fail(fail), .fail_addr(fail_addr));
    fault_wrap fw (.CLK(clk), .A(A), .WE(WE), .D(D), .Q(Q),
                   .A_m(A_m), .WE_m(WE_m), .D_m(D_m), .Q_m(Q_m));
    sram16x16_rn mem (.CLK(clk), .A(A_m), .WE(WE_m), .D(D_m), .Q(Q_m), .SES(SES));

    initial begin
        if (!$value$plusargs("ses=%d", ses)) $fatal(1, "march_tb: +ses is missing");
        if (!$value$plusargs("expect_fail=%d", expect_fail)) $fatal(1, "march_tb: +expect_fail is missing");
        expect_addr = 0;
        if (expect_fail && !$value$plusargs("expect_addr=%d", expect_addr))
            $fatal(1, "march_tb: +expect_addr is missing");
        SES = ses[3:0];
        // inputs change at the falling edge, half a cycle from the edges that sample them
        repeat (3) @(posedge clk);
        @(negedge clk) rst = 1'b0;
        @(negedge clk) begin start = 1'b1; started = 1'b1; end
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (!done && cycles < 2000) begin
            @(negedge clk);
            cycles++;
        end
        repeat (2) @(negedge clk);             // a write after the last operation is still seen
        ok = done === 1'b1 && fail === expect_fail[0] && (!expect_fail || fail_addr === expect_addr[3:0])
             && ops == ref_we.size() && seq_errors == 0;
        $display("RESULT done=%0d fail=%0d fail_addr=%0d ops=%0d seq_errors=%0d cycles=%0d verdict=%s",
                 done, fail, fail_addr, ops, seq_errors, cycles, ok ? "PASS" : "FAIL");
        $finish;
    end
endmodule
