// hu_buf_1: X = A (two inverting stages). Delays in the specify block are
// generated from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_buf_1 (X, A);
    output X;
    input  A;
    buf (X, A);
    specify
        // BEGIN generated delays
        (A => X) = (0.1196, 0.1126);
        // END generated delays
    endspecify
endmodule
`endcelldefine
