// hu_nor2_1: Y = !(A | B). Delays in the specify block are generated from the tt
// Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_nor2_1 (Y, A, B);
    output Y;
    input  A, B;
    nor (Y, A, B);
    specify
        // BEGIN generated delays
        (A => Y) = (0.0965, 0.0582);
        (B => Y) = (0.0783, 0.0483);
        // END generated delays
    endspecify
endmodule
`endcelldefine
