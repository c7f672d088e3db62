// ------------------------------------------------------------------------------
// regbank.v   A register bank with asynchronous clear and a latch, for mapping
// ------------------------------------------------------------------------------

module regbank (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire [3:0] d,
    output reg  [3:0] q,
    output reg        hold
);
    // Four flip-flops with active-low asynchronous clear, loaded when en is high
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= 4'b0;
        else if (en)
            q <= d ^ q;

    // A latch, transparent while clk is high; always_latch states that it is meant
    always_latch
        if (clk)
            hold = q[0] & q[3];
endmodule
