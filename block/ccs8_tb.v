// Gate-level testbench of the routed ccs8 (build/block/ccs8_routed.v, written by OpenROAD
// after detailed routing) with our cells' Verilog models (cells/*/CELL.v, their specify
// delays from the tt Liberty, compiled with iverilog -gspecify). Run by block/sim.tcl.
// Vectors: the worst-case carry vectors (A=0xFF B=0x01 CIN=0 and back to 0, A=0x0F
// B=0x01 and back, the same with CIN=1), then NRAND random vectors from a fixed seed;
// each is held SETTLE ns, then every output is compared with the expectation computed
// here: {cout, sum} = a + b + cin and the glue (ha_s, ha_c, g7_n, p7_n, cin_n, cout_n).
// Ends with "HV_SIM PASS n vectors" or "HV_SIM FAIL k mismatches in n vectors".
// +wrong adds 1 to the expected sum of the first worst-case vector: the run must FAIL.
`timescale 1ns/1ps
module ccs8_tb;
    parameter NRAND = 400;
    parameter SETTLE = 10.0;
    parameter SEED = 20261216;
    reg  [7:0] a, b;
    reg  cin;
    wire [7:0] sum;
    wire cout, ha_s, ha_c, g7_n, p7_n, cin_n, cout_n;
    integer seed, n, bad, i, wrong;
    real t_apply, t_last, worst;

    ccs8 dut (.a(a), .b(b), .cin(cin), .sum(sum), .cout(cout), .ha_s(ha_s), .ha_c(ha_c),
              .g7_n(g7_n), .p7_n(p7_n), .cin_n(cin_n), .cout_n(cout_n));

    // settling time of the adder's outputs after each vector
    always @(sum or cout) t_last = $realtime;

    task apply(input [7:0] va, input [7:0] vb, input vc, input [8:0] skew);
        reg [8:0] want;
        begin
            a = va; b = vb; cin = vc; t_apply = $realtime; t_last = $realtime;
            #(SETTLE);
            want = va + vb + vc + skew;
            if (t_last - t_apply > worst) worst = t_last - t_apply;
            n = n + 1;
            if ({cout, sum} !== want || ha_s !== (va[0] ^ vb[0]) || ha_c !== (va[0] & vb[0]) ||
                g7_n !== ~(va[7] & vb[7]) || p7_n !== ~(va[7] | vb[7]) || cin_n !== ~vc ||
                cout_n !== ~want[8]) begin
                bad = bad + 1;
                if (bad <= 10)
                    $display("HV_SIM mismatch a=%h b=%h cin=%b: cout,sum=%h want %h; ha_s=%b ha_c=%b g7_n=%b p7_n=%b cin_n=%b cout_n=%b",
                             va, vb, vc, {cout, sum}, want, ha_s, ha_c, g7_n, p7_n, cin_n, cout_n);
            end
        end
    endtask

    initial begin
        n = 0; bad = 0; worst = 0.0;
        seed = SEED;
        wrong = $test$plusargs("wrong") ? 1 : 0;
        apply(8'h00, 8'h00, 1'b0, 0);
        apply(8'hFF, 8'h01, 1'b0, wrong);   // the carry ripples through all 8 bits
        apply(8'h00, 8'h00, 1'b0, 0);       // and back
        apply(8'hFF, 8'h01, 1'b0, 0);
        apply(8'h0F, 8'h01, 1'b0, 0);       // the slice's worst case, low slice
        apply(8'h00, 8'h00, 1'b0, 0);
        apply(8'h0F, 8'h01, 1'b0, 0);
        apply(8'hFF, 8'h00, 1'b1, 0);       // carry in ripples through all 8 bits
        apply(8'hFF, 8'h00, 1'b0, 0);
        apply(8'hFF, 8'h00, 1'b1, 0);
        $display("HV_SIM worst-case vectors: longest settling %.3f ns (specify delays, tt)", worst);
        for (i = 0; i < NRAND; i = i + 1)
            apply($random(seed), $random(seed), $random(seed), 0);
        if (bad == 0) $display("HV_SIM PASS %0d vectors (seed %0d), longest settling %.3f ns", n, SEED, worst);
        else          $display("HV_SIM FAIL %0d mismatches in %0d vectors", bad, n);
        $finish;
    end
endmodule
