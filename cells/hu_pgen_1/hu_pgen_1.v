// hu_pgen_1: a pulse on P at every rising edge of CLK, PULSE_NS wide (the
// tt width measured on the R+C extraction, labs/pulse_latch/margin.tcl; the
// datasheet states tt and ss). The specify block is generated (make views).
`timescale 1ns/1ps
`celldefine
module hu_pgen_1 (P, CLK);
    output P;
    input  CLK;
    reg    P;
    parameter PULSE_NS = 0.218;
    initial P = 1'b0;
    always @(posedge CLK) begin
        P = 1'b1;
        #(PULSE_NS) P = 1'b0;
    end
    specify
        // BEGIN generated delays
        (posedge CLK => (P +: 1'b1)) = (0.1413, 0.1413);
        // END generated delays
    endspecify
endmodule
`endcelldefine
