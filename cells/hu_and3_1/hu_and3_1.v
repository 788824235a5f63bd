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
        (A => X) = (0.1701, 0.1279);
        (B => X) = (0.1806, 0.1404);
        (C => X) = (0.1855, 0.1487);
        // END generated delays
    endspecify
endmodule
`endcelldefine
