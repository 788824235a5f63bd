// The same 8-bit adder for the sky130hd comparison (block/hd/config.mk): behavioural,
// synthesized by ORFS (Yosys) onto sky130_fd_sc_hd. Ports as block/ccs8.v's adder.
module ccs8_hd (a, b, cin, sum, cout);
    input  [7:0] a, b;
    input  cin;
    output [7:0] sum;
    output cout;
    assign {cout, sum} = a + b + cin;
endmodule
