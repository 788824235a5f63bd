// ccs8: the block proof. An 8-bit adder made of two hu_ccs4 slices' worth of our cells
// (the structure of cells/hu_ccs4/hu_ccs4.spice, 23 instances a slice, written out flat
// twice: instance prefix s0_ for bits 3..0, s1_ for bits 7..4; COUT of s0 is CIN of s1),
// plus glue of the first release's other cells (hu_fa_tg_1, hu_tie_1, hu_nand2_1, hu_nor2_1,
// hu_inv_1/2/4): it does not hold every row cell (block/allcells.tcl's block does).
// Hand-instantiated, no synthesis; power pins are connected by the flow (global_connect). No clock.
//   {cout, sum}    a + b + cin                        (the two slices)
//   ha_s, ha_c     a[0] ^ b[0], a[0] & b[0]           (hu_fa_tg_1 with CIN from hu_tie_1 LO)
//   g7_n, p7_n     !(a[7] & b[7]), !(a[7] | b[7])     (hu_nand2_1, hu_nor2_1)
//   cin_n          !(1 & cin)                         (hu_nand2_1 with hu_tie_1 HI)
//   cout_n         !cout through hu_inv_1, hu_inv_2, hu_inv_4
// Per slice (i = bit in the slice, k = 4*slice + i):
//   G_i = a&b (hu_and2_1), P_i = a|b (hu_or2_1), CINB = CIN buffered (hu_buf_2)
//   C0_0 = G_0, C1_0 = P_0, Cx_i = Cx_{i-1} ? P_i : G_i (hu_mux2_tg_2, CLA muxes)
//   C_i = CINB ? C1_i : C0_i (hu_mux2_tg_1, CCS muxes), S_i = a ^ b ^ C_{i-1} (hu_xor3_tg_1)
module ccs8 (a, b, cin, sum, cout, ha_s, ha_c, g7_n, p7_n, cin_n, cout_n);
    input  [7:0] a, b;
    input  cin;
    output [7:0] sum;
    output cout, ha_s, ha_c, g7_n, p7_n, cin_n, cout_n;
    wire [7:0] g, p;
    wire [6:0] c;
    wire s0_cinb, s1_cinb;
    wire s0_c01, s0_c11, s0_c02, s0_c12, s0_c03, s0_c13;
    wire s1_c01, s1_c11, s1_c02, s1_c12, s1_c03, s1_c13;
    wire hi, lo, co1, co2;


    // slice 0: bits 3..0, CIN = cin
    hu_buf_2     s0_buf   (.A(cin), .X(s0_cinb));
    // bit 0
    hu_and2_1    s0_g0    (.A(a[0]), .B(b[0]), .X(g[0]));
    hu_or2_1     s0_p0    (.A(a[0]), .B(b[0]), .X(p[0]));
    hu_mux2_tg_1 s0_ccs0  (.A0(g[0]), .A1(p[0]), .S(s0_cinb), .X(c[0]));
    hu_xor3_tg_1 s0_sum0  (.A(a[0]), .B(b[0]), .C(cin), .X(sum[0]));
    // bit 1
    hu_and2_1    s0_g1    (.A(a[1]), .B(b[1]), .X(g[1]));
    hu_or2_1     s0_p1    (.A(a[1]), .B(b[1]), .X(p[1]));
    hu_mux2_tg_2 s0_cla01 (.A0(g[1]), .A1(p[1]), .S(g[0]), .X(s0_c01));
    hu_mux2_tg_2 s0_cla11 (.A0(g[1]), .A1(p[1]), .S(p[0]), .X(s0_c11));
    hu_mux2_tg_1 s0_ccs1  (.A0(s0_c01), .A1(s0_c11), .S(s0_cinb), .X(c[1]));
    hu_xor3_tg_1 s0_sum1  (.A(a[1]), .B(b[1]), .C(c[0]), .X(sum[1]));
    // bit 2
    hu_and2_1    s0_g2    (.A(a[2]), .B(b[2]), .X(g[2]));
    hu_or2_1     s0_p2    (.A(a[2]), .B(b[2]), .X(p[2]));
    hu_mux2_tg_2 s0_cla02 (.A0(g[2]), .A1(p[2]), .S(s0_c01), .X(s0_c02));
    hu_mux2_tg_2 s0_cla12 (.A0(g[2]), .A1(p[2]), .S(s0_c11), .X(s0_c12));
    hu_mux2_tg_1 s0_ccs2  (.A0(s0_c02), .A1(s0_c12), .S(s0_cinb), .X(c[2]));
    hu_xor3_tg_1 s0_sum2  (.A(a[2]), .B(b[2]), .C(c[1]), .X(sum[2]));
    // bit 3
    hu_and2_1    s0_g3    (.A(a[3]), .B(b[3]), .X(g[3]));
    hu_or2_1     s0_p3    (.A(a[3]), .B(b[3]), .X(p[3]));
    hu_mux2_tg_2 s0_cla03 (.A0(g[3]), .A1(p[3]), .S(s0_c02), .X(s0_c03));
    hu_mux2_tg_2 s0_cla13 (.A0(g[3]), .A1(p[3]), .S(s0_c12), .X(s0_c13));
    hu_mux2_tg_1 s0_ccs3  (.A0(s0_c03), .A1(s0_c13), .S(s0_cinb), .X(c[3]));
    hu_xor3_tg_1 s0_sum3  (.A(a[3]), .B(b[3]), .C(c[2]), .X(sum[3]));

    // slice 1: bits 7..4, CIN = c[3] (slice 0's COUT)
    hu_buf_2     s1_buf   (.A(c[3]), .X(s1_cinb));
    // bit 4
    hu_and2_1    s1_g0    (.A(a[4]), .B(b[4]), .X(g[4]));
    hu_or2_1     s1_p0    (.A(a[4]), .B(b[4]), .X(p[4]));
    hu_mux2_tg_1 s1_ccs0  (.A0(g[4]), .A1(p[4]), .S(s1_cinb), .X(c[4]));
    hu_xor3_tg_1 s1_sum0  (.A(a[4]), .B(b[4]), .C(c[3]), .X(sum[4]));
    // bit 5
    hu_and2_1    s1_g1    (.A(a[5]), .B(b[5]), .X(g[5]));
    hu_or2_1     s1_p1    (.A(a[5]), .B(b[5]), .X(p[5]));
    hu_mux2_tg_2 s1_cla01 (.A0(g[5]), .A1(p[5]), .S(g[4]), .X(s1_c01));
    hu_mux2_tg_2 s1_cla11 (.A0(g[5]), .A1(p[5]), .S(p[4]), .X(s1_c11));
    hu_mux2_tg_1 s1_ccs1  (.A0(s1_c01), .A1(s1_c11), .S(s1_cinb), .X(c[5]));
    hu_xor3_tg_1 s1_sum1  (.A(a[5]), .B(b[5]), .C(c[4]), .X(sum[5]));
    // bit 6
    hu_and2_1    s1_g2    (.A(a[6]), .B(b[6]), .X(g[6]));
    hu_or2_1     s1_p2    (.A(a[6]), .B(b[6]), .X(p[6]));
    hu_mux2_tg_2 s1_cla02 (.A0(g[6]), .A1(p[6]), .S(s1_c01), .X(s1_c02));
    hu_mux2_tg_2 s1_cla12 (.A0(g[6]), .A1(p[6]), .S(s1_c11), .X(s1_c12));
    hu_mux2_tg_1 s1_ccs2  (.A0(s1_c02), .A1(s1_c12), .S(s1_cinb), .X(c[6]));
    hu_xor3_tg_1 s1_sum2  (.A(a[6]), .B(b[6]), .C(c[5]), .X(sum[6]));
    // bit 7
    hu_and2_1    s1_g3    (.A(a[7]), .B(b[7]), .X(g[7]));
    hu_or2_1     s1_p3    (.A(a[7]), .B(b[7]), .X(p[7]));
    hu_mux2_tg_2 s1_cla03 (.A0(g[7]), .A1(p[7]), .S(s1_c02), .X(s1_c03));
    hu_mux2_tg_2 s1_cla13 (.A0(g[7]), .A1(p[7]), .S(s1_c12), .X(s1_c13));
    hu_mux2_tg_1 s1_ccs3  (.A0(s1_c03), .A1(s1_c13), .S(s1_cinb), .X(cout));
    hu_xor3_tg_1 s1_sum3  (.A(a[7]), .B(b[7]), .C(c[6]), .X(sum[7]));

    // glue: the row cells the slices do not use
    hu_tie_1     tie    (.HI(hi), .LO(lo));
    hu_fa_tg_1   ha     (.A(a[0]), .B(b[0]), .CIN(lo), .SUM(ha_s), .COUT(ha_c));
    hu_nand2_1   gn7    (.A(a[7]), .B(b[7]), .Y(g7_n));
    hu_nor2_1    pn7    (.A(a[7]), .B(b[7]), .Y(p7_n));
    hu_nand2_1   cn     (.A(hi), .B(cin), .Y(cin_n));
    hu_inv_1     ci1    (.A(cout), .Y(co1));
    hu_inv_2     ci2    (.A(co1), .Y(co2));
    hu_inv_4     ci4    (.A(co2), .Y(cout_n));
endmodule
