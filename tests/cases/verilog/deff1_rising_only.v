// A wrong DEFF_1 model for the reference sequence's own test: it captures D on the rising edge only, so the
// sequence must report FAIL at every falling edge where D differs from the held Q.
`timescale 1ns / 1ps
module DEFF_1 (CLK, D, Q);
    input CLK;
    input D;
    output Q;
    reg state;
    always @(posedge CLK) state <= D;
    assign Q = state;
endmodule
