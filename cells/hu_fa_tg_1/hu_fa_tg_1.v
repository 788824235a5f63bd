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
        (A *> SUM) = (0.3866, 0.3182);
        (B *> SUM) = (0.4434, 0.3763);
        (CIN *> SUM) = (0.1817, 0.1082);
        (A => COUT) = (0.2333, 0.2483);
        (B => COUT) = (0.2602, 0.3311);
        (CIN => COUT) = (0.0498, 0.0490);
        // END generated delays
    endspecify
endmodule
`endcelldefine
