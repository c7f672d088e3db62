// ------------------------------------------------------------------------------
// allcells.v   A small block that uses every characterised cell
// ------------------------------------------------------------------------------

module allcells (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       set_n,
    input  wire       en,
    input  wire       scan_en,
    input  wire       scan_in,
    input  wire [3:0] d,
    output reg  [3:0] q,
    output wire       drive,
    output wire       scan_q,
    output wire       scan_q_n,
    output reg        hold_high,
    output reg        hold_low
);
    wire gated_clk;

    // Clock gate
    sg13g2_slgcp_1 u_gate (
        .CLK  (clk),
        .GATE (en),
        .SCE  (scan_en),
        .GCLK (gated_clk)
    );

    // Register bank with asynchronous clear
    always @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            q <= 4'b0;
        else
            q <= d ^ q;

    // Parity flip-flop
    // Instanced, because dfflibmap takes the smaller sg13g2_dfrbp_1 of the same function.
    sg13g2_dfrbp_2 u_drive (
        .CLK     (clk),
        .D       (^q),
        .RESET_B (rst_n),
        .Q       (drive),
        .Q_N     ()
    );

    // Scan flip-flop with clear and set
    sg13g2_sdfbbp_1 u_scan (
        .CLK     (clk),
        .D       (q[3]),
        .SCD     (scan_in),
        .SCE     (scan_en),
        .RESET_B (rst_n),
        .SET_B   (set_n),
        .Q       (scan_q),
        .Q_N     (scan_q_n)
    );

    // Latches, one open while clk is high and one while it is low with clear.
    // always_latch states that both are meant.
    always_latch
        if (clk)
            hold_high = q[0] & q[3];

    always_latch
        if (!rst_n)
            hold_low = 1'b0;
        else if (!clk)
            hold_low = q[1] | q[2];
endmodule
