// hu_dlxtp_pulse_1: Q = D while GATE = 1, held while GATE = 0 (the latch hu_pgen_1's pulse drives).
// The specify block is generated from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_dlxtp_pulse_1 (Q, D, GATE);
    output Q;
    input  D, GATE;
    reg    Q;
    always @(D or GATE) if (GATE) Q = D;
    specify
        // BEGIN generated delays
        (posedge GATE => (Q +: D)) = (0.2819, 0.1762);
        (D => Q) = (0.2527, 0.1718);
        $setuphold(negedge GATE, D, 0.2938, 0.0000);
        // END generated delays
    endspecify
endmodule
`endcelldefine
