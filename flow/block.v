// One sign channel of the first release, without the OTA output stage. C+ and C- take the inputs and
// PD, INV+ and INV- turn MUL+ and MUL- into MUL+ bar and MUL- bar, and the MCswap C-element closes the
// loop by driving PD straight from those two. DEFF_1 takes MUL+ bar on D and is clocked by MUL- bar, so
// each half period of the loop samples the sign of the input difference, and Q drives an INV_1 to the
// output. A D pin loads its net more than a CLK pin, so a second DEFF_1 with D and CLK exchanged pairs
// them: MUL+ bar and MUL- bar each drive one MCswap input, one D and one CLK.
// Supply pins are left to the flow's global connections.

module ritile_block (in_p, in_n, sign_bar, sign_swapped_bar);
    input in_p;
    input in_n;
    output sign_bar;
    output sign_swapped_bar;

    wire pd;
    wire mul_p, mul_n;
    wire mul_p_bar, mul_n_bar;
    wire sign, sign_swapped;

    // input C-elements
    C2_1 c_plus (.A(in_p), .B(pd), .Y(mul_p));
    C2_1 c_minus (.A(in_n), .B(pd), .Y(mul_n));

    // voltage-to-time inverters
    INV_1 inv_plus (.A(mul_p), .Y(mul_p_bar));
    INV_1 inv_minus (.A(mul_n), .Y(mul_n_bar));

    // common-mode loop
    C2_1 mcswap (.A(mul_p_bar), .B(mul_n_bar), .Y(pd));

    // sign bit and its load twin
    DEFF_1 sign_bit (.CLK(mul_n_bar), .D(mul_p_bar), .Q(sign));
    DEFF_1 sign_twin (.CLK(mul_p_bar), .D(mul_n_bar), .Q(sign_swapped));
    INV_1 sign_driver (.A(sign), .Y(sign_bar));
    INV_1 twin_driver (.A(sign_swapped), .Y(sign_swapped_bar));
endmodule
