// hu_inv_4: Y = !A. Delays in the specify block are generated from the tt
// Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_inv_4 (Y, A);
    output Y;
    input  A;
    not (Y, A);
    specify
        // BEGIN generated delays
        (A => Y) = (0.0554, 0.0327);
        // END generated delays
    endspecify
endmodule
`endcelldefine
