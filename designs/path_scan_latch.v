// ------------------------------------------------------------------------------
// path_scan_latch.v   sg13g2_sdfbbp_1 in scan mode feeding a sg13g2_dllrq_1
// ------------------------------------------------------------------------------

module path_scan_latch (clk, d, q);
    input  clk;
    input  d;
    output q;
    wire   middle;

    // Scan enable held high, so that the flip-flop takes SCD and D is idle
    sg13g2_sdfbbp_1 scan    (.CLK(clk), .D(1'b0), .SCD(d), .SCE(1'b1), .RESET_B(1'b1),
                             .SET_B(1'b1), .Q(middle), .Q_N());
    sg13g2_dllrq_1  capture (.GATE_N(clk), .D(middle), .RESET_B(1'b1), .Q(q));
endmodule
