// Reference sequence for the DEFF_1 model: Q must take D at every rising and every falling edge of CLK,
// and hold between edges when D moves.
`timescale 1ns / 1ps

module deff1_tb;
    reg clk = 0;
    reg d = 0;
    wire q;
    integer errors = 0;
    integer edges = 0;

    DEFF_1 dut (.CLK(clk), .D(d), .Q(q));

    // D pattern, one value per half period, sampled at each edge
    reg [15:0] pattern = 16'b1011_0010_1110_0101;
    integer k;

    task expect(input value, input [8*16-1:0] what);
        begin
            if (q !== value) begin
                $display("FAIL %0s: Q = %b, expected %b at %0t", what, q, value, $time);
                errors = errors + 1;
            end
        end
    endtask

    initial begin
        #5;
        for (k = 0; k < 16; k = k + 1) begin
            d = pattern[k];
            #4 clk = ~clk;
            edges = edges + 1;
            #3 expect(pattern[k], clk ? "rising edge" : "falling edge");
            // D moves between edges, and Q holds
            d = ~pattern[k];
            #1 expect(pattern[k], "hold");
        end
        if (errors == 0 && edges == 16)
            $display("PASS %0d edges", edges);
        else
            $display("FAIL %0d errors over %0d edges", errors, edges);
        $finish;
    end
endmodule
