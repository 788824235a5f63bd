// hu_inv_2: Y = !A. Delays in the specify block are generated from the tt
// Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_inv_2 (Y, A);
    output Y;
    input  A;
    not (Y, A);
    specify
        // BEGIN generated delays
        (A => Y) = (0.0680, 0.0390);
        // END generated delays
    endspecify
endmodule
`endcelldefine
