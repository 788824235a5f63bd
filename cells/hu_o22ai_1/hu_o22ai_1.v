// hu_o22ai_1: Y = !((A1 | A2) & (B1 | B2)). Delays in the specify block are generated
// from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_o22ai_1 (Y, A1, A2, B1, B2);
    output Y;
    input  A1, A2, B1, B2;
    wire a, b;
    or (a, A1, A2);
    or (b, B1, B2);
    nand (Y, a, b);
    specify
        // BEGIN generated delays
        (A1 => Y) = (0.2431, 0.1077);
        (A2 => Y) = (0.2605, 0.1170);
        (B1 => Y) = (0.1796, 0.0905);
        (B2 => Y) = (0.1971, 0.0998);
        // END generated delays
    endspecify
endmodule
`endcelldefine
