// ------------------------------------------------------------------------------
// path_bus_and_assign.v    Buses, an assignment and a constant input pin
// ------------------------------------------------------------------------------

module bus_and_assign (address, wordline);
    input  [1:0] address;
    output [1:0] wordline;
    wire   _0_;
    INVx1_ASAP7_75t_R     _1_ (.A(address[0]), .Y(_0_));
    NAND2xp33_ASAP7_75t_R _2_ (.A(_0_), .B(1'b1), .Y(wordline[1]));
    assign wordline[0] = address[1];
endmodule
