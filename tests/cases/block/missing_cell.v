// A block netlist whose second stage is a cell that the library does not have.

module ritile_block (mul_p, mul_n, sign_bar);
    input mul_p;
    input mul_n;
    output sign_bar;

    wire data_1, data_2, clock_1, sign;

    INV_1 data_stage_1 (.A(mul_p), .Y(data_1));
    NOKIT_1 data_stage_2 (.A(data_1), .Y(data_2));
    INV_1 clock_stage_1 (.A(mul_n), .Y(clock_1));
    DEFF_1 sign_bit (.CLK(clock_1), .D(data_2), .Q(sign));
    INV_1 sign_driver (.A(sign), .Y(sign_bar));
endmodule
