// hand-written for the specify tests (tests/cases/specify/README.md): the block
// the writer must make of hu_when_2__tt_025C_1v80.lib, worked out by hand
`timescale 1ns/1ps
module hu_when_2 (Y, A, B);
    output Y;
    input  A, B;
    assign Y = A ~^ B;
    specify
        // BEGIN generated delays
        (A *> Y) = (0.1860, 0.1292);
        (B => Y) = (0.2860, 0.1092);
        // END generated delays
    endspecify
endmodule
