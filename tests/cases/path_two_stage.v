// ------------------------------------------------------------------------------
// path_two_stage.v    Two stages whose side inputs need opposite levels
// ------------------------------------------------------------------------------

module two_stage (a, s1, s2, y);
    input  a, s1, s2;
    output y;
    wire   n1;
    NAND2xp33_ASAP7_75t_R u1 (.A(a), .B(s1), .Y(n1));
    NOR2xp33_ASAP7_75t_R  u2 (.A(n1), .B(s2), .Y(y));
endmodule
