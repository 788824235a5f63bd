// hu_nand2_1: Y = !(A & B). Delays in the specify block are generated from the tt
// Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_nand2_1 (Y, A, B);
    output Y;
    input  A, B;
    nand (Y, A, B);
    specify
        // BEGIN generated delays
        (A => Y) = (0.0990, 0.0746);
        (B => Y) = (0.1089, 0.0788);
        // END generated delays
    endspecify
endmodule
`endcelldefine
