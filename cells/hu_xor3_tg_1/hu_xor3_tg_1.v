// hu_xor3_tg_1: X = A ^ B ^ C (two transmission-gate XOR stages; X is the
// output node of the second TG pair). Delays in the specify block are
// generated from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_xor3_tg_1 (X, A, B, C);
    output X;
    input  A, B, C;
    xor (X, A, B, C);
    specify
        // BEGIN generated delays
        (A *> X) = (0.3708, 0.3219);
        (B *> X) = (0.4062, 0.3516);
        (C *> X) = (0.1838, 0.1540);
        // END generated delays
    endspecify
endmodule
`endcelldefine
