// hu_nor2_2: Y = !(A | B). Delays in the specify block are generated from the tt
// Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_nor2_2 (Y, A, B);
    output Y;
    input  A, B;
    nor (Y, A, B);
    specify
        // BEGIN generated delays
        (A => Y) = (0.1130, 0.0431);
        (B => Y) = (0.1307, 0.0463);
        // END generated delays
    endspecify
endmodule
`endcelldefine
