// hu_mux2i_1: Y = !(S ? A1 : A0), restoring. Delays in the specify block are
// generated from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_mux2i_1 (Y, A0, A1, S);
    output Y;
    input  A0, A1, S;
    assign Y = !(S ? A1 : A0);
    specify
        // BEGIN generated delays
        (A0 => Y) = (0.2263, 0.0853);
        (A1 => Y) = (0.2000, 0.0971);
        (S *> Y) = (0.2032, 0.1458);        // END generated delays
    endspecify
endmodule
`endcelldefine
