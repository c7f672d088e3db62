// ------------------------------------------------------------------------------
// path_unwritten.v   A flip-flop through an inverter whose Liberty is never written
// ------------------------------------------------------------------------------

module path_unwritten (clk, d, q);
    input  clk;
    input  d;
    output q;
    wire   middle;

    sg13g2_dfrbp_1 first (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(middle), .Q_N());
    sg13g2_inv_1   flip  (.A(middle), .Y(q));
endmodule
