// hu_a22oi_1: Y = !((A1 & A2) | (B1 & B2)). Delays in the specify block are generated
// from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_a22oi_1 (Y, A1, A2, B1, B2);
    output Y;
    input  A1, A2, B1, B2;
    wire a, b;
    and (a, A1, A2);
    and (b, B1, B2);
    nor (Y, a, b);
    specify
        // BEGIN generated delays
        (A1 => Y) = (0.1751, 0.0986);
        (A2 => Y) = (0.2013, 0.1037);
        (B1 => Y) = (0.1396, 0.0763);
        (B2 => Y) = (0.1659, 0.0821);
        // END generated delays
    endspecify
endmodule
`endcelldefine
