// hu_or2_1: X = A | B. Delays in the specify block are generated from the tt
// Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_or2_1 (X, A, B);
    output X;
    input  A, B;
    or (X, A, B);
    specify
        // BEGIN generated delays
        (A => X) = (0.1239, 0.1506);
        (B => X) = (0.1118, 0.1334);
        // END generated delays
    endspecify
endmodule
`endcelldefine
