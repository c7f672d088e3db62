// ------------------------------------------------------------------------------
// path_shift.v   Two-stage shift register of sg13g2_dfrbp_1
// ------------------------------------------------------------------------------

module path_shift (clk, d, q);
    input  clk;
    input  d;
    output q;
    wire   middle;

    sg13g2_dfrbp_1 first  (.CLK(clk), .D(d),      .RESET_B(1'b1), .Q(middle), .Q_N());
    sg13g2_dfrbp_1 second (.CLK(clk), .D(middle), .RESET_B(1'b1), .Q(q),      .Q_N());
endmodule
