// hu_hs_xor3_tg_1: X = A ^ B ^ C (the speed variant of hu_xor3_tg_1: two TG XOR stages; X is the
// output node of the second TG pair). Delays in the specify block are
// generated from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_hs_xor3_tg_1 (X, A, B, C);
    output X;
    input  A, B, C;
    xor (X, A, B, C);
    specify
        // BEGIN generated delays
        (A *> X) = (0.3279, 0.2998);
        (B *> X) = (0.3518, 0.3176);
        (C *> X) = (0.1614, 0.1374);
        // END generated delays
    endspecify
endmodule
`endcelldefine
