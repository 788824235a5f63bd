// hu_dfrtp_tspc_1: Q <= D at the rising edge of CLK; Q = 0 while RESET_B = 0
// (TSPC flip-flop with asynchronous active-low reset).
// The specify block (CLK -> Q, RESET_B -> Q, setup/hold, recovery/removal) is
// generated from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_dfrtp_tspc_1 (Q, CLK, D, RESET_B);
    output Q;
    input  CLK, D, RESET_B;
    reg    Q;
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) Q <= 1'b0;
        else          Q <= D;
    specify
        // BEGIN generated delays
        (posedge CLK => (Q +: D)) = (0.1898, 0.2232);
        (negedge RESET_B => (Q +: 1'b0)) = (0.2208, 0.2208);
        $setuphold(posedge CLK, D, 0.4875, 0.0500);
        $recrem(posedge RESET_B, posedge CLK, 0.0000, 0.0437);
        // END generated delays
    endspecify
endmodule
`endcelldefine
