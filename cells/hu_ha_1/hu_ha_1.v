// hu_ha_1: half adder, COUT = A & B, SUM = A ^ B. Delays in the specify block
// are generated from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_ha_1 (COUT, SUM, A, B);
    output COUT, SUM;
    input  A, B;
    and (COUT, A, B);
    xor (SUM, A, B);
    specify
        // BEGIN generated delays
        (A => COUT) = (0.1770, 0.1668);
        (B => COUT) = (0.1710, 0.1518);
        (A *> SUM) = (0.2805, 0.2343);
        (B *> SUM) = (0.2595, 0.2289);        // END generated delays
    endspecify
endmodule
`endcelldefine
