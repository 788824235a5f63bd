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
        (A => X) = (0.1114, 0.1419);
        (B => X) = (0.0995, 0.1246);
        // END generated delays
    endspecify
endmodule
`endcelldefine
