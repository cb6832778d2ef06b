// ------------------------------------------------------------------------------
// path_one_net.v    One inverter net loaded by three input pins
// ------------------------------------------------------------------------------

module one_net (a, y1, y2);
    input  a;
    output y1, y2;
    wire   n;
    INVx1_ASAP7_75t_R     u1 (.A(a), .Y(n));
    XNOR2xp5_ASAP7_75t_SL u2 (.A(n), .B(n), .Y(y1));
    INVx1_ASAP7_75t_R     u3 (.A(n), .Y(y2));
endmodule
