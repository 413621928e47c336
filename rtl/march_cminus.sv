// March C- self-test controller for the 16 x 16 macro rhbd_sram16x16.
//
// March C- (six elements, 10 operations a word):
//   M0 either(w0); M1 up(r0,w1); M2 up(r1,w0); M3 down(r0,w1); M4 down(r1,w0); M5 either(r0)
// run over the 16 words once for each data background:
//   background 0  solid:              "0" = 16'h0000, "1" = 16'hFFFF
//   background 1  solid, inverted:    "0" = 16'hFFFF, "1" = 16'h0000
//   background 2  checkerboard:       "0" = 16'hAAAA in even words, 16'h5555 in odd words
//                                     (bit b of word a is (a ^ b) & 1), "1" its inverse
// so every cell is read as 0 and as 1 next to neighbours that hold both values.
//
// Timing at the macro's pins (one clock, CLK of the macro; one operation a cycle):
//   edge n      the controller's registers drive A, WE, D for operation k; the macro's input
//               latches take them while CLK is high and hold them from its fall, when the access
//               starts; a read's Q is valid an access time after that fall (about 13 ns after
//               edge n at tt; 18.5 ns is the budget)
//   edge n+1    the controller compares Q with the expected word of operation k
// Q is held by the macro's output latches until the next read's access, half a cycle after edge
// n+1, so back-to-back reads are compared correctly.
//
// start (sampled at a clock edge while idle or done) begins a run; done rises once the last
// read has been compared and stays high until the next start or reset. fail is sticky and
// fail_addr holds the first word that read wrong (0 while fail is low). rst is synchronous and
// active high; every register has a reset value, so no output is unknown after reset.
module march_cminus (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,
    // the macro's pins
    output logic [3:0]  A,
    output logic        WE,
    output logic [15:0] D,
    input  logic [15:0] Q,
    // status
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_addr
);
    localparam int NBG = 3;  // backgrounds: solid, solid inverted, checkerboard

    // sequencer
    logic [1:0] bg;          // data background
    logic [2:0] elem;        // March element M0..M5
    logic       op;          // operation within the element: 0 = first, 1 = second
    logic [3:0] addr;        // word address
    logic       run;         // operations are being issued
    // compare stage: the operation on the pins, compared at the next edge if it is a read
    logic       rd0;
    logic [15:0] exp0;
    logic [3:0] ad0;

    // The six elements, one bit each (bit e for element Me):
    //                                  M5 M4 M3 M2 M1 M0
    localparam logic [5:0] EL_DOWN  = 6'b0__1__1__0__0__0;  // addresses run 15 .. 0
    localparam logic [5:0] EL_TWO   = 6'b0__1__1__1__1__0;  // a read, then a write of the word
    localparam logic [5:0] EL_READ  = 6'b1__1__1__1__1__0;  // the first operation is a read
    localparam logic [5:0] EL_VAL   = 6'b0__1__0__1__0__0;  // data value of the first operation
                                                            // (the second writes its inverse)
    function automatic logic descending(input logic [2:0] e);
        return EL_DOWN[e];
    endfunction
    function automatic logic two_ops(input logic [2:0] e);
        return EL_TWO[e];
    endfunction
    // operation o of element e: is it a read, and the data value (0 or 1) it writes or expects
    function automatic logic is_read(input logic [2:0] e, input logic o);
        return EL_READ[e] && (o == 1'b0);
    endfunction
    function automatic logic op_value(input logic [2:0] e, input logic o);
        return EL_VAL[e] ^ o;
    endfunction
    // the word that stands for data value v at address a in background b
    function automatic logic [15:0] pattern(input logic [1:0] b, input logic [3:0] a,
                                            input logic v);
        logic [15:0] w;
        case (b)
            2'd0: w = 16'h0000;
            2'd1: w = 16'hFFFF;
            default: w = a[0] ? 16'h5555 : 16'hAAAA;
        endcase
        return v ? ~w : w;
    endfunction

    logic last_addr, last_op, last_elem, last_bg;
    always_comb begin
        last_addr  = descending(elem) ? (addr == 4'h0) : (addr == 4'hF);
        last_op    = two_ops(elem) ? op : 1'b1;
        last_elem  = (elem == 3'd5);
        last_bg    = (bg == 2'(NBG - 1));
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            bg <= '0; elem <= '0; op <= 1'b0; addr <= '0; run <= 1'b0;
            A <= '0; WE <= 1'b0; D <= '0;
            rd0 <= 1'b0; exp0 <= '0; ad0 <= '0;
            busy <= 1'b0; done <= 1'b0; fail <= 1'b0; fail_addr <= '0;
        end else begin
            // compare stage: the read issued at the last edge
            if (rd0 && (Q !== exp0) && !fail) begin
                fail <= 1'b1;
                fail_addr <= ad0;
            end

            if (!busy) begin
                if (start) begin
                    busy <= 1'b1; run <= 1'b1; done <= 1'b0; fail <= 1'b0; fail_addr <= '0;
                    bg <= '0; elem <= '0; op <= 1'b0; addr <= '0;
                end
                WE <= 1'b0; rd0 <= 1'b0;
            end else if (run) begin
                // issue one operation
                A   <= addr;
                WE  <= ~is_read(elem, op);
                D   <= pattern(bg, addr, op_value(elem, op));
                rd0 <= is_read(elem, op);
                exp0 <= pattern(bg, addr, op_value(elem, op));
                ad0 <= addr;
                // advance: operation, address, element, background
                if (!last_op) begin
                    op <= 1'b1;
                end else begin
                    op <= 1'b0;
                    if (!last_addr) begin
                        addr <= descending(elem) ? addr - 4'd1 : addr + 4'd1;
                    end else if (!last_elem) begin
                        elem <= elem + 3'd1;
                        addr <= descending(elem + 3'd1) ? 4'hF : 4'h0;
                    end else begin
                        elem <= '0;
                        addr <= '0;
                        if (!last_bg) bg <= bg + 2'd1;
                        else run <= 1'b0;
                    end
                end
            end else begin
                // draining: the last read reaches the compare stage
                WE <= 1'b0; rd0 <= 1'b0;
                if (!rd0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end
endmodule
