// hu_tie_1: constant outputs HI = 1, LO = 0 (no timing arcs).
`timescale 1ns/1ps
`celldefine
module hu_tie_1 (HI, LO);
    output HI;
    output LO;
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
