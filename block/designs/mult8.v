// mult8: an 8x8 unsigned multiplier as a user writes it (Yosys builds the partial-product
// array; extract_fa finds its full adders).
module mult8 (input [7:0] a, input [7:0] b, output [15:0] p);
    assign p = a * b;
endmodule
