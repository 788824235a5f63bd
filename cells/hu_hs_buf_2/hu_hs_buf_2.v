// hu_hs_buf_2: X = A (two inverting stages; the speed variant of hu_buf_2). Delays in the specify block are
// generated from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_hs_buf_2 (X, A);
    output X;
    input  A;
    buf (X, A);
    specify
        // BEGIN generated delays
        (A => X) = (0.0967, 0.1229);
        // END generated delays
    endspecify
endmodule
`endcelldefine
