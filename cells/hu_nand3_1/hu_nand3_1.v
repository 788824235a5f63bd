// hu_nand3_1: Y = !(A & B & C). Delays in the specify block are generated from the tt
// Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_nand3_1 (Y, A, B, C);
    output Y;
    input  A, B, C;
    nand (Y, A, B, C);
    specify
        // BEGIN generated delays
        (A => Y) = (0.1081, 0.1000);
        (B => Y) = (0.1183, 0.1101);
        (C => Y) = (0.1290, 0.1143);
        // END generated delays
    endspecify
endmodule
`endcelldefine
