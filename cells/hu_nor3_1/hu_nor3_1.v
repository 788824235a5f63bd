// hu_nor3_1: Y = !(A | B | C). Delays in the specify block are generated from the tt
// Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_nor3_1 (Y, A, B, C);
    output Y;
    input  A, B, C;
    nor (Y, A, B, C);
    specify
        // BEGIN generated delays
        (A => Y) = (0.2545, 0.0576);
        (B => Y) = (0.2885, 0.0623);
        (C => Y) = (0.3018, 0.0635);
        // END generated delays
    endspecify
endmodule
`endcelldefine
