// hu_fa_tg_1: full adder. SUM = A ^ B ^ CIN, COUT = majority(A, B, CIN).
// Delays in the specify block are generated from the tt Liberty (make views);
// do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_fa_tg_1 (SUM, COUT, A, B, CIN);
    output SUM;
    output COUT;
    input  A;
    input  B;
    input  CIN;
    xor (SUM, A, B, CIN);
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    specify
        // BEGIN generated delays
        (A *> SUM) = (0.3511, 0.2372);
        (B *> SUM) = (0.2102, 0.1801);
        (CIN *> SUM) = (0.0397, 0.0400);
        (A => COUT) = (0.2081, 0.0389);
        (B => COUT) = (0.2349, 0.3084);
        (CIN => COUT) = (0.0388, 0.0399);
        // END generated delays
    endspecify
endmodule
`endcelldefine
