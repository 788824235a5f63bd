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
        (A => X) = (0.1302, 0.2324);
        (B => X) = (0.1367, 0.2672);
        (C => X) = (0.1384, 0.2802);
        // END generated delays
    endspecify
endmodule
`endcelldefine
