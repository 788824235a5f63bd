// hu_xor2_1: X = A ^ B (NOR2 into AOI21). Delays in the specify block are
// generated from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_xor2_1 (X, A, B);
    output X;
    input  A, B;
    xor (X, A, B);
    specify
        // BEGIN generated delays
        (A *> X) = (0.2628, 0.2101);
        (B *> X) = (0.2311, 0.1923);        // END generated delays
    endspecify
endmodule
`endcelldefine
