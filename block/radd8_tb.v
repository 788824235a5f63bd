// Gate-level testbench of the routed registered adder radd8 (build/block/radd8_routed.v,
// OpenROAD's netlist after clock tree, repair and routing) with our cells' Verilog models
// (cells/*/CELL.v, specify delays from the tt Liberty; iverilog -gspecify). Run by
// block/sim.tcl. One clock of T ns. An operand set v_n is applied at a falling edge, taken
// into a_q/b_q/cin_q at the next rising edge and its sum into sum/cout at the one after;
// at each falling edge, before the next operands, the bench checks {cout, sum} against
// the operands of two edges back and the glue (combinational from the input registers)
// against those of one edge back. Vectors: the worst case A=0xFF B=0x01 CIN=0 after 0
// and back, A=0xFF B=0x00 CIN=1, then NRAND random vectors from a fixed seed.
// Ends with "HV_SIM PASS n vectors" or "HV_SIM FAIL k mismatches in n vectors".
// +wrong adds 1 to the expected sum of the first worst-case vector: the run must FAIL.
`timescale 1ns/1ps
module radd8_tb;
    parameter NRAND = 400;
    parameter T = 5.0;
    parameter SEED = 20261216;
    reg  clk;
    reg  [7:0] a, b;
    reg  cin;
    wire [7:0] sum;
    wire cout, ha_s, ha_c, g7_n, p7_n, cin_n, cout_n;
    integer seed, n, bad, i, wrong;
    reg [16:0] v1, v2;        // operands {cin, b, a} applied one and two edges back
    reg        s1, s2;        // +wrong skew for those
    reg        ok1, ok2;      // history valid

    radd8 dut (.clk(clk), .a(a), .b(b), .cin(cin), .sum(sum), .cout(cout), .ha_s(ha_s),
               .ha_c(ha_c), .g7_n(g7_n), .p7_n(p7_n), .cin_n(cin_n), .cout_n(cout_n));

    initial clk = 0;
    always #(T / 2) clk = ~clk;

    task step(input [7:0] va, input [7:0] vb, input vc, input skew);
        reg [8:0] want, wq;
        begin
            @(negedge clk);
            if (ok2) begin
                want = v2[7:0] + v2[15:8] + v2[16] + s2;
                wq   = v1[7:0] + v1[15:8] + v1[16];
                n = n + 1;
                if ({cout, sum} !== want || ha_s !== (v1[0] ^ v1[8]) || ha_c !== (v1[0] & v1[8]) ||
                    g7_n !== ~(v1[7] & v1[15]) || p7_n !== ~(v1[7] | v1[15]) || cin_n !== ~v1[16] ||
                    cout_n !== ~wq[8]) begin
                    bad = bad + 1;
                    if (bad <= 10)
                        $display("HV_SIM mismatch a=%h b=%h cin=%b: cout,sum=%h want %h; glue of a=%h b=%h cin=%b: ha_s=%b ha_c=%b g7_n=%b p7_n=%b cin_n=%b cout_n=%b",
                                 v2[7:0], v2[15:8], v2[16], {cout, sum}, want, v1[7:0], v1[15:8], v1[16],
                                 ha_s, ha_c, g7_n, p7_n, cin_n, cout_n);
                end
            end
            v2 = v1; s2 = s1; ok2 = ok1;
            v1 = {vc, vb, va}; s1 = skew; ok1 = 1;
            a = va; b = vb; cin = vc;
        end
    endtask

    initial begin
        n = 0; bad = 0; ok1 = 0; ok2 = 0; s1 = 0; s2 = 0;
        seed = SEED;
        wrong = $test$plusargs("wrong") ? 1 : 0;
        a = 0; b = 0; cin = 0;
        step(8'h00, 8'h00, 1'b0, 0);
        step(8'hFF, 8'h01, 1'b0, wrong);   // the carry ripples through all 8 bits
        step(8'h00, 8'h00, 1'b0, 0);       // and back
        step(8'hFF, 8'h01, 1'b0, 0);
        step(8'hFF, 8'h00, 1'b1, 0);       // carry in ripples through all 8 bits
        step(8'hFF, 8'h00, 1'b0, 0);
        step(8'h0F, 8'h01, 1'b0, 0);       // the slice's worst case, low slice
        for (i = 0; i < NRAND; i = i + 1)
            step($random(seed), $random(seed), $random(seed), 0);
        step(8'h00, 8'h00, 1'b0, 0);       // flush the last two
        step(8'h00, 8'h00, 1'b0, 0);
        if (bad == 0) $display("HV_SIM PASS %0d vectors (seed %0d), clock %.2f ns", n, SEED, T);
        else          $display("HV_SIM FAIL %0d mismatches in %0d vectors", bad, n);
        $finish;
    end
endmodule
