// hu_hs_inv_1: Y = !A (speed variant of hu_inv_1). Delays in the specify block are generated from the tt
// Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_hs_inv_1 (Y, A);
    output Y;
    input  A;
    not (Y, A);
    specify
        // BEGIN generated delays
        (A => Y) = (0.0857, 0.0522);
        // END generated delays
    endspecify
endmodule
`endcelldefine
