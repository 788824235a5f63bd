// radd8: the registered 8-bit adder lab (the user's proof). Two CCS slices with TSPC
// registers on the inputs and the outputs, one clock:
//   clk -> a_q, b_q, cin_q (17 hu_dfxtp_tspc_1) -> ccs8 (block/ccs8.v: the two hu_ccs4
//   slices' structure plus the glue that instantiates every row cell) -> sum, cout
//   (9 hu_dfxtp_tspc_1, the registered result of the previous cycle's operands).
// The glue outputs (ha_s, ha_c, g7_n, p7_n, cin_n, cout_n) leave combinationally from
// the input registers. Hand-instantiated, no synthesis; the behaviour it must equal is
// block/radd8_rtl.v (block/equiv.tcl proves the routed netlist against it).
module radd8 (clk, a, b, cin, sum, cout, ha_s, ha_c, g7_n, p7_n, cin_n, cout_n);
    input  clk;
    input  [7:0] a, b;
    input  cin;
    output [7:0] sum;
    output cout, ha_s, ha_c, g7_n, p7_n, cin_n, cout_n;
    wire [7:0] a_q, b_q, sum_d;
    wire cin_q, cout_d;

    genvar i;
    generate for (i = 0; i < 8; i = i + 1) begin : r
        hu_dfxtp_tspc_1 a_reg   (.CLK(clk), .D(a[i]),     .Q(a_q[i]));
        hu_dfxtp_tspc_1 b_reg   (.CLK(clk), .D(b[i]),     .Q(b_q[i]));
        hu_dfxtp_tspc_1 sum_reg (.CLK(clk), .D(sum_d[i]), .Q(sum[i]));
    end endgenerate
    hu_dfxtp_tspc_1 cin_reg  (.CLK(clk), .D(cin),    .Q(cin_q));
    hu_dfxtp_tspc_1 cout_reg (.CLK(clk), .D(cout_d), .Q(cout));

    ccs8 core (.a(a_q), .b(b_q), .cin(cin_q), .sum(sum_d), .cout(cout_d),
               .ha_s(ha_s), .ha_c(ha_c), .g7_n(g7_n), .p7_n(p7_n), .cin_n(cin_n), .cout_n(cout_n));
endmodule
