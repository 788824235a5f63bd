# Bench of lab ccs16 (the 16-bit CCS adder hu_ccs16: four hu_ccs4 slices), read
# by lib/check/slice.tcl. Load, slew, swing, simulator settings as lab ccs4
# (labs/ccs4/bench.tcl says why): 4 fF on every output, ideal PWL inputs with
# 0.05 ns 10-90% edges, every output within 5% of its rail at 98% of the step.
# Vectors: a 16-bit adder has 2^33, so a lean set (lib/check/slice.tcl
# slice_lean_abc; labs/ccs16/README.md says what each step covers): tt 11 steps
# (`lean`: the worst case and the CIN ripple both ways, every A and B input, a
# generate at every bit), ss 6 steps (`lean-carry`: the worst case and the CIN
# ripple both ways, which switch every slice's carry select both ways).
# period_ns / period_ss_ns: measured with `slice.tcl ... --settle` on the
# reference's extraction (build/cells/hu_ccs16/hu_ccs16_pex.spice, 33.58 x 38.08
# um, 8268 R) over the 27 steps of an earlier, longer lean set (it held
# the rows of the current one and each slice's own C0 and C1 chain ripples), 12 ns
# probe: tt 3.733 ns (S15, A=FFFE B=0 CIN=1 after A=FFFF B=0 CIN=1: slice 0's
# C1 chain falls and the change runs through every slice), ss 5.741 ns (COUT,
# the worst case A=FFFF B=0001 CIN=0): 5.5 ns and 8 ns, read at 98%, 1.47x and
# 1.39x (ccs4 keeps about 1.4x).
# worst_T_ns: T of eq. 27, one rise and one fall of B0 (A=FFFF B=0001 CIN=0 and
# back), each half T/2 = 8 ns, the ss period (the worst case is the slowest ss vector).
# worst_tmax_ns: largest time step of the worst-case run. Measured on the
# reference at tt: 0.01 ns gives tp 2829 ps, 1799 fJ per cycle in 120.6 CPU s;
# 0.05 ns gives 2842 ps (+0.46%), 1800 fJ (+0.06%) in 32.4 CPU s. The student's
# and the reference's runs use the same step, so the 10% budget compares like
# with like; 0.05 ns keeps the lab's make test jobs near 6 CPU minutes.
set bench {
    load_ff         4
    slew_ns         0.05
    swing           0.05
    period_ns       5.5
    period_ss_ns    8
    settle_probe_ns 12
    tmax_ns         0.2
    fn_reltol       1e-3
    fn_chgtol       1e-13
    vectors_tt      lean
    vectors_ss      lean-carry
    worst_T_ns      16
    worst_tmax_ns   0.05
    vmin_swing      0.10
    vmin_period_ns  1000
    vmin_supplies   {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0 0.9 0.8 0.7 0.6 0.5 0.4 0.3}
}
