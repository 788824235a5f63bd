// hu_dfxtp_mstg_1: Q <= D at the rising edge of CLK (static master-slave TG flip-flop).
// The specify block (CLK -> Q, setup/hold) is generated from the tt Liberty
// (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_dfxtp_mstg_1 (Q, CLK, D);
    output Q;
    input  CLK, D;
    reg    Q;
    always @(posedge CLK) Q <= D;
    specify
        // BEGIN generated delays
        (posedge CLK => (Q +: D)) = (0.2302, 0.2382);
        $setuphold(posedge CLK, D, 0.4000, 0.0187);
        // END generated delays
    endspecify
endmodule
`endcelldefine
