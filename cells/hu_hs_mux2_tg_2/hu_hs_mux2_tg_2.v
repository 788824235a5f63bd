// hu_hs_mux2_tg_2: X = S ? A1 : A0 (transmission-gate mux, CLA_MUX role; the speed variant of hu_mux2_tg_2).
// Delays in the specify block are generated from the tt Liberty (make views);
// do not edit between the markers.
`timescale 1ns/1ps
`celldefine
module hu_hs_mux2_tg_2 (X, A0, A1, S);
    output X;
    input  A0, A1, S;
    assign X = S ? A1 : A0;
    specify
        // BEGIN generated delays
        (A0 => X) = (0.0337, 0.0430);
        (A1 => X) = (0.0424, 0.0387);
        (S *> X) = (0.0963, 0.1279);
        // END generated delays
    endspecify
endmodule
`endcelldefine
