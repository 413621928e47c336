// Test double of the macro's model, for the pytest tests of the logic bench only: the ports of
// the shared interface and one real plusarg (+t_access_ns), 256 bits, A/WE/D taken at CLK's
// fall (as the macro's input latches), Q driven an access time after that fall and held until the
// next read's. It is not
// the product's model (model/sram16x16_rn.sv), which the logic bench compiles.
`timescale 1ns/1ps
module sram16x16_rn (
    input CLK, input [3:0] A, input WE, input [15:0] D, output [15:0] Q, input [3:0] SES
);
    real t_access_ns;
    reg [15:0] mem [0:15];
    reg [15:0] q_r;
    assign Q = q_r;
    initial begin
        if (!$value$plusargs("t_access_ns=%f", t_access_ns)) $fatal(1, "stand-in: +t_access_ns is missing");
    end
    always @(negedge CLK) begin
        if (WE) mem[A] <= D;
        else begin : rd
            reg [15:0] w;
            w = mem[A];
            q_r <= #(t_access_ns) w;
        end
    end
endmodule
