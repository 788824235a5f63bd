// hu_and3_1: X = A & B & C. Delays in the specify block are generated from the tt
// Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_and3_1 (X, A, B, C);
    output X;
    input  A, B, C;
    and (X, A, B, C);
    specify
        // BEGIN generated delays
        (A => X) = (0.1705, 0.1282);
        (B => X) = (0.1810, 0.1407);
        (C => X) = (0.1859, 0.1490);
        // END generated delays
    endspecify
endmodule
`endcelldefine
