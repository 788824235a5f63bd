// hu_and2_1: X = A & B. Delays in the specify block are generated from the tt
// Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_and2_1 (X, A, B);
    output X;
    input  A, B;
    and (X, A, B);
    specify
        // BEGIN generated delays
        (A => X) = (0.1308, 0.1295);
        (B => X) = (0.1355, 0.1391);
        // END generated delays
    endspecify
endmodule
`endcelldefine
