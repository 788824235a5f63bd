// The registered 8-bit adder of block/radd8.v for sky130hd (ORFS maps the registers onto
// sky130_fd_sc_hd__dfxtp_1): operands and carry-in registered, the sum registered.
module radd8_hd (input clk, input [7:0] a, input [7:0] b, input cin,
                 output reg [7:0] sum, output reg cout);
    reg [7:0] a_q, b_q;
    reg cin_q;
    always @(posedge clk) begin
        a_q <= a; b_q <= b; cin_q <= cin;
        {cout, sum} <= a_q + b_q + cin_q;
    end
endmodule
