// hu_buf_4: X = A (two inverting stages). Delays in the specify block are
// generated from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_buf_4 (X, A);
    output X;
    input  A;
    buf (X, A);
    specify
        // BEGIN generated delays
        (A => X) = (0.1117, 0.1567);
        // END generated delays
    endspecify
endmodule
`endcelldefine
