// hu_or3_1: X = A | B | C. Delays in the specify block are generated from the tt
// Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_or3_1 (X, A, B, C);
    output X;
    input  A, B, C;
    or (X, A, B, C);
    specify
        // BEGIN generated delays
        (A => X) = (0.1303, 0.2326);
        (B => X) = (0.1368, 0.2674);
        (C => X) = (0.1385, 0.2805);
        // END generated delays
    endspecify
endmodule
`endcelldefine
