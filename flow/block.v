// Front end of one sign channel: DEFF_1 takes MUL+ bar on D and is clocked by MUL- bar.
// Both reach it through three INV_1 stages of fanout one, so the two paths carry equal
// loads up to the flip-flop. Supply pins are left to the flow's global connections.

module ritile_block (mul_p, mul_n, sign_bar);
    input mul_p;
    input mul_n;
    output sign_bar;

    wire data_1, data_2, data_3;
    wire clock_1, clock_2, clock_3;
    wire sign;

    // data chain
    INV_1 data_stage_1 (.A(mul_p), .Y(data_1));
    INV_1 data_stage_2 (.A(data_1), .Y(data_2));
    INV_1 data_stage_3 (.A(data_2), .Y(data_3));

    // clock chain
    INV_1 clock_stage_1 (.A(mul_n), .Y(clock_1));
    INV_1 clock_stage_2 (.A(clock_1), .Y(clock_2));
    INV_1 clock_stage_3 (.A(clock_2), .Y(clock_3));

    // sign bit
    DEFF_1 sign_bit (.CLK(clock_3), .D(data_3), .Q(sign));
    INV_1 sign_driver (.A(sign), .Y(sign_bar));
endmodule
