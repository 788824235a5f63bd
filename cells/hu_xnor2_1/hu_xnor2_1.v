// hu_xnor2_1: Y = !(A ^ B) (NAND2 into OAI21). Delays in the specify block are
// generated from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_xnor2_1 (Y, A, B);
    output Y;
    input  A, B;
    xnor (Y, A, B);
    specify
        // BEGIN generated delays
        (A *> Y) = (0.1836, 0.1667);
        (B *> Y) = (0.2032, 0.1540);        // END generated delays
    endspecify
endmodule
`endcelldefine
