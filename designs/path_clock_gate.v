// ------------------------------------------------------------------------------
// path_clock_gate.v   Clock gated by sg13g2_slgcp_1 into two flip-flops
// ------------------------------------------------------------------------------

module path_clock_gate (clk, d, q);
    input  clk;
    input  d;
    output q;
    wire   gated;
    wire   middle;

    // Enable held asserted and test pin held low, so that every clock passes
    sg13g2_slgcp_1 gater  (.CLK(clk), .GATE(1'b1), .SCE(1'b0), .GCLK(gated));

    sg13g2_dfrbp_1 first  (.CLK(gated), .D(d),      .RESET_B(1'b1), .Q(middle), .Q_N());
    sg13g2_dfrbp_2 second (.CLK(gated), .D(middle), .RESET_B(1'b1), .Q(q),      .Q_N());
endmodule
