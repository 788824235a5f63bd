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
    // bit 7's operand registers also drive the glue (nand2, nor2) besides the slice's and2,
    // or2 and the xor3's B, a pass input: their minimum-size TSPC outputs are buffered, or
    // the xor3 of sum[7] reaches its register with a 1.51 ns edge at ss (limit 1.5)
    wire a_q7_buf, b_q7_buf;
    hu_buf_2 a_q7_drive (.A(a_q[7]), .X(a_q7_buf));
    hu_buf_2 b_q7_drive (.A(b_q[7]), .X(b_q7_buf));

    // written out (OpenROAD's Verilog reader takes no generate)
    hu_dfxtp_tspc_1 a_reg_0   (.CLK(clk), .D(a[0]),     .Q(a_q[0]));
    hu_dfxtp_tspc_1 a_reg_1   (.CLK(clk), .D(a[1]),     .Q(a_q[1]));
    hu_dfxtp_tspc_1 a_reg_2   (.CLK(clk), .D(a[2]),     .Q(a_q[2]));
    hu_dfxtp_tspc_1 a_reg_3   (.CLK(clk), .D(a[3]),     .Q(a_q[3]));
    hu_dfxtp_tspc_1 a_reg_4   (.CLK(clk), .D(a[4]),     .Q(a_q[4]));
    hu_dfxtp_tspc_1 a_reg_5   (.CLK(clk), .D(a[5]),     .Q(a_q[5]));
    hu_dfxtp_tspc_1 a_reg_6   (.CLK(clk), .D(a[6]),     .Q(a_q[6]));
    hu_dfxtp_tspc_1 a_reg_7   (.CLK(clk), .D(a[7]),     .Q(a_q[7]));
    hu_dfxtp_tspc_1 b_reg_0   (.CLK(clk), .D(b[0]),     .Q(b_q[0]));
    hu_dfxtp_tspc_1 b_reg_1   (.CLK(clk), .D(b[1]),     .Q(b_q[1]));
    hu_dfxtp_tspc_1 b_reg_2   (.CLK(clk), .D(b[2]),     .Q(b_q[2]));
    hu_dfxtp_tspc_1 b_reg_3   (.CLK(clk), .D(b[3]),     .Q(b_q[3]));
    hu_dfxtp_tspc_1 b_reg_4   (.CLK(clk), .D(b[4]),     .Q(b_q[4]));
    hu_dfxtp_tspc_1 b_reg_5   (.CLK(clk), .D(b[5]),     .Q(b_q[5]));
    hu_dfxtp_tspc_1 b_reg_6   (.CLK(clk), .D(b[6]),     .Q(b_q[6]));
    hu_dfxtp_tspc_1 b_reg_7   (.CLK(clk), .D(b[7]),     .Q(b_q[7]));
    hu_dfxtp_tspc_1 sum_reg_0 (.CLK(clk), .D(sum_d[0]), .Q(sum[0]));
    hu_dfxtp_tspc_1 sum_reg_1 (.CLK(clk), .D(sum_d[1]), .Q(sum[1]));
    hu_dfxtp_tspc_1 sum_reg_2 (.CLK(clk), .D(sum_d[2]), .Q(sum[2]));
    hu_dfxtp_tspc_1 sum_reg_3 (.CLK(clk), .D(sum_d[3]), .Q(sum[3]));
    hu_dfxtp_tspc_1 sum_reg_4 (.CLK(clk), .D(sum_d[4]), .Q(sum[4]));
    hu_dfxtp_tspc_1 sum_reg_5 (.CLK(clk), .D(sum_d[5]), .Q(sum[5]));
    hu_dfxtp_tspc_1 sum_reg_6 (.CLK(clk), .D(sum_d[6]), .Q(sum[6]));
    hu_dfxtp_tspc_1 sum_reg_7 (.CLK(clk), .D(sum_d[7]), .Q(sum[7]));
    hu_dfxtp_tspc_1 cin_reg     (.CLK(clk), .D(cin),      .Q(cin_q));
    hu_dfxtp_tspc_1 cout_reg    (.CLK(clk), .D(cout_d),   .Q(cout));

    ccs8 core (.a({a_q7_buf, a_q[6:0]}), .b({b_q7_buf, b_q[6:0]}), .cin(cin_q), .sum(sum_d), .cout(cout_d),
               .ha_s(ha_s), .ha_c(ha_c), .g7_n(g7_n), .p7_n(p7_n), .cin_n(cin_n), .cout_n(cout_n));
endmodule
