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
        (A1 => Y) = (0.2291, 0.0935);
        (A2 => Y) = (0.2464, 0.1058);
        (B1 => Y) = (0.1785, 0.0761);
        (B2 => Y) = (0.1964, 0.0885);
        // END generated delays
    endspecify
endmodule
`endcelldefine
