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
        (A1 => Y) = (0.2442, 0.0986);
        (A2 => Y) = (0.2717, 0.1037);
        (B1 => Y) = (0.2115, 0.0772);
        (B2 => Y) = (0.2377, 0.0830);
        // END generated delays
    endspecify
endmodule
`endcelldefine
