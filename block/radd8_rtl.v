// radd8_rtl: what block/radd8.v must do, as behaviour (the gold of block/equiv.tcl).
// The register names are the netlist's nets (a_q, b_q, cin_q; sum, cout are the outputs).
module radd8 (clk, a, b, cin, sum, cout, ha_s, ha_c, g7_n, p7_n, cin_n, cout_n);
    input  clk;
    input  [7:0] a, b;
    input  cin;
    output reg [7:0] sum;
    output reg cout;
    output ha_s, ha_c, g7_n, p7_n, cin_n, cout_n;
    reg [7:0] a_q, b_q;
    reg cin_q;
    wire [8:0] s = a_q + b_q + cin_q;
    always @(posedge clk) begin
        a_q <= a; b_q <= b; cin_q <= cin;
        {cout, sum} <= s;
    end
    assign ha_s   = a_q[0] ^ b_q[0];
    assign ha_c   = a_q[0] & b_q[0];
    assign g7_n   = ~(a_q[7] & b_q[7]);
    assign p7_n   = ~(a_q[7] | b_q[7]);
    assign cin_n  = ~cin_q;
    assign cout_n = ~s[8];
endmodule
