// hu_nand2_2: Y = !(A & B). Delays in the specify block are generated from the tt
// Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_nand2_2 (Y, A, B);
    output Y;
    input  A, B;
    nand (Y, A, B);
    specify
        // BEGIN generated delays
        (A => Y) = (0.0751, 0.0555);
        (B => Y) = (0.0855, 0.0609);
        // END generated delays
    endspecify
endmodule
`endcelldefine
