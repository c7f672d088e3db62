// ------------------------------------------------------------------------------
// path_latch_flop.v   sg13g2_dlhq_1 latch feeding a sg13g2_dfrbp_1
// ------------------------------------------------------------------------------

module path_latch_flop (clk, d, q);
    input  clk;
    input  d;
    output q;
    wire   middle;

    sg13g2_dlhq_1  front   (.GATE(clk), .D(d),      .Q(middle));
    sg13g2_dfrbp_1 capture (.CLK(clk),  .D(middle), .RESET_B(1'b1), .Q(q), .Q_N());
endmodule
