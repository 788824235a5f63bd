// adder8_reach: adder8 without the two cells whose pins no router can reach (see README):
// hu_or2_1 (pin B under its own met1) -> hu_nor2_1 + hu_inv_1; hu_mux2_tg_2 (pin A0) -> hu_mux2_tg_1.
// An 8-bit ripple adder of hu_fa_tg_1 plus glue that uses every other row cell
// at least once. No clock. Power pins are connected by the flow (global_connect).
//   sum, cout      a + b + cin (cout through hu_buf_2)
//   par            a[0] ^ b[0] ^ cin           (hu_xor3_tg_1)
//   flag           sel ? 1 : (sum[0]|sum[1]) & !(sum[2]&sum[3]) & !(sum[4]|sum[5])
//   pick           sel ? a[7] : sum[7], buffered by inv_2 + inv_4 (hu_mux2_tg_1)
//   lo             constant 0 from hu_tie_1
module adder8_reach (a, b, cin, sel, sum, cout, par, flag, pick, lo);
    input  [7:0] a, b;
    input  cin, sel;
    output [7:0] sum;
    output cout, par, flag, pick, lo;
    wire [8:0] c;
    wire sel_n, seln_b, hi, o01, n23, n45, t1, t2, pk, pk_n;

    assign c[0] = cin;
    hu_fa_tg_1 fa0 (.A(a[0]), .B(b[0]), .CIN(c[0]), .SUM(sum[0]), .COUT(c[1]));
    hu_fa_tg_1 fa1 (.A(a[1]), .B(b[1]), .CIN(c[1]), .SUM(sum[1]), .COUT(c[2]));
    hu_fa_tg_1 fa2 (.A(a[2]), .B(b[2]), .CIN(c[2]), .SUM(sum[2]), .COUT(c[3]));
    hu_fa_tg_1 fa3 (.A(a[3]), .B(b[3]), .CIN(c[3]), .SUM(sum[3]), .COUT(c[4]));
    hu_fa_tg_1 fa4 (.A(a[4]), .B(b[4]), .CIN(c[4]), .SUM(sum[4]), .COUT(c[5]));
    hu_fa_tg_1 fa5 (.A(a[5]), .B(b[5]), .CIN(c[5]), .SUM(sum[5]), .COUT(c[6]));
    hu_fa_tg_1 fa6 (.A(a[6]), .B(b[6]), .CIN(c[6]), .SUM(sum[6]), .COUT(c[7]));
    hu_fa_tg_1 fa7 (.A(a[7]), .B(b[7]), .CIN(c[7]), .SUM(sum[7]), .COUT(c[8]));
    hu_buf_2     cb   (.A(c[8]), .X(cout));

    hu_xor3_tg_1 px   (.A(a[0]), .B(b[0]), .C(cin), .X(par));
    hu_tie_1     tie  (.HI(hi), .LO(lo));
    wire o01_n;
    hu_nor2_1    g01  (.A(sum[0]), .B(sum[1]), .Y(o01_n));
    hu_inv_1     g01i (.A(o01_n), .Y(o01));
    hu_nand2_1   g23  (.A(sum[2]), .B(sum[3]), .Y(n23));
    hu_nor2_1    g45  (.A(sum[4]), .B(sum[5]), .Y(n45));
    hu_and2_1    ga   (.A(o01), .B(n23), .X(t1));
    hu_and2_1    gb   (.A(t1), .B(n45), .X(t2));
    hu_inv_1     si0  (.A(sel), .Y(sel_n));
    hu_inv_1     si1  (.A(sel_n), .Y(seln_b));
    hu_mux2_tg_1 mf   (.S(seln_b), .A0(t2), .A1(hi), .X(flag));
    hu_mux2_tg_1 mp   (.S(sel), .A0(sum[7]), .A1(a[7]), .X(pk));
    hu_inv_2     pb0  (.A(pk), .Y(pk_n));
    hu_inv_4     pb1  (.A(pk_n), .Y(pick));
endmodule
