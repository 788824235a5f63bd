// hu_o21ai_1: Y = !((A1 | A2) & B1). Delays in the specify block are generated
// from the tt Liberty (make views); do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_o21ai_1 (Y, A1, A2, B1);
    output Y;
    input  A1, A2, B1;
    wire   o;
    or   (o, A1, A2);
    nand (Y, o, B1);
    specify
        // BEGIN generated delays
        (A1 => Y) = (0.2081, 0.0852);
        (A2 => Y) = (0.2243, 0.0967);
        (B1 => Y) = (0.1045, 0.0874);        // END generated delays
    endspecify
endmodule
`endcelldefine
