// hu_dfxtp_tspc_1: Q <= D at the rising edge of CLK (TSPC flip-flop).
// The specify block (CLK -> Q, setup/hold) is generated from the tt Liberty
// (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_dfxtp_tspc_1 (Q, CLK, D);
    output Q;
    input  CLK, D;
    reg    Q;
    always @(posedge CLK) Q <= D;
    specify
        // BEGIN generated delays
        (posedge CLK => (Q +: D)) = (0.1931, 0.1975);
        $setuphold(posedge CLK, D, 0.3937, 0.0875);
        // END generated delays
    endspecify
endmodule
`endcelldefine
