// hu_clkbuf_4: X = A (two inverting stages). Delays in the specify block are
// generated from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_clkbuf_4 (X, A);
    output X;
    input  A;
    buf (X, A);
    specify
        // BEGIN generated delays
        (A => X) = (0.1164, 0.1535);
        // END generated delays
    endspecify
endmodule
`endcelldefine
