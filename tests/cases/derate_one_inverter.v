// ------------------------------------------------------------------------------
// derate_one_inverter.v    One-cell path for the derate tests
// ------------------------------------------------------------------------------

module decoder4to16 (a, y);
    input  a;
    output y;
    INVx1_ASAP7_75t_R u1 (.A(a), .Y(y));
endmodule
