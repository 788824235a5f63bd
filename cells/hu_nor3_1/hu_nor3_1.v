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
        (A => Y) = (0.2534, 0.0574);
        (B => Y) = (0.2872, 0.0620);
        (C => Y) = (0.3004, 0.0633);
        // END generated delays
    endspecify
endmodule
`endcelldefine
