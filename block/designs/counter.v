// counter: an 8-bit up/down counter with synchronous load and enable (needs a flip-flop in
// the library: block/synth.tcl maps the registers with dfflibmap).
module counter (input clk, input load, input en, input up, input [7:0] d, output reg [7:0] q,
                output wrap);
    always @(posedge clk)
        if (load)    q <= d;
        else if (en) q <= up ? q + 8'd1 : q - 8'd1;
    assign wrap = en & (up ? &q : ~|q);
endmodule
