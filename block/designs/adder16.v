// adder16: a 16-bit ripple-free adder as a user writes it; synthesis picks the structure.
module adder16 (input [15:0] a, input [15:0] b, input cin, output [15:0] sum, output cout);
    assign {cout, sum} = a + b + cin;
endmodule
