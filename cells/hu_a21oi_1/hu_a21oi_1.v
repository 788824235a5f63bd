// hu_a21oi_1: Y = !((A1 & A2) | B1). Delays in the specify block are generated
// from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_a21oi_1 (Y, A1, A2, B1);
    output Y;
    input  A1, A2, B1;
    wire   a;
    and (a, A1, A2);
    nor (Y, a, B1);
    specify
        // BEGIN generated delays
        (A1 => Y) = (0.1935, 0.0857);
        (A2 => Y) = (0.2289, 0.0899);
        (B1 => Y) = (0.2063, 0.0551);        // END generated delays
    endspecify
endmodule
`endcelldefine
