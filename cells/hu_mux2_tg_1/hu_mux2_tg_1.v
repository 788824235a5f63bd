// hu_mux2_tg_1: X = S ? A1 : A0 (transmission-gate mux, CCS_MUX role).
// Delays in the specify block are generated from the tt Liberty (make views);
// do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_mux2_tg_1 (X, A0, A1, S);
    output X;
    input  A0, A1, S;
    assign X = S ? A1 : A0;
    specify
        // BEGIN generated delays
        (A0 => X) = (0.0548, 0.0542);
        (A1 => X) = (0.0615, 0.0510);
        (S *> X) = (0.1448, 0.1355);
        // END generated delays
    endspecify
endmodule
`endcelldefine
