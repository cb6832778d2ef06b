// ------------------------------------------------------------------------------
// derate_unlinked.v    Path through a cell the test library lacks
// ------------------------------------------------------------------------------

module decoder4to16 (a, b, y);
    input  a, b;
    output y;
    wire   n1;
    INVx1_ASAP7_75t_R     u1 (.A(a), .Y(n1));
    NAND2xp33_ASAP7_75t_R u2 (.A(n1), .B(b), .Y(y));
endmodule
