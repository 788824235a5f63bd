// hu_ccs4: 4-bit transmission-gate conditional carry-select adder slice.
// {COUT, S3..S0} = A3..A0 + B3..B0 + CIN. The structure (hu_ccs4.spice) is in
// the schematic; this is the function the extracted slice is checked against.
// Delays in the specify block are generated from the slice's bench; do not edit
// between the markers.
`timescale 1ns/1ps
module hu_ccs4 (S0, S1, S2, S3, COUT, A0, A1, A2, A3, B0, B1, B2, B3, CIN);
    output S0;
    output S1;
    output S2;
    output S3;
    output COUT;
    input  A0;
    input  A1;
    input  A2;
    input  A3;
    input  B0;
    input  B1;
    input  B2;
    input  B3;
    input  CIN;
    assign {COUT, S3, S2, S1, S0} = {A3, A2, A1, A0} + {B3, B2, B1, B0} + CIN;
    specify
        // BEGIN generated delays
        // END generated delays
    endspecify
endmodule
