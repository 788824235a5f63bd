# Bench of lab ccs4 (the 4-bit CCS slice hu_ccs4), read by lib/check/slice.tcl.
# Load: 4 fF on every output, one hu_xor3_tg_1 input's worth (its Liberty: A 3.75,
# C 3.62 fF at tt): in a cascade COUT feeds the next slice's sum XOR and CCS-mux
# selects through its buffer, a sum feeds a register or the next block.
# Inputs: ideal PWL sources, 0.05 ns 10-90% edges (0.0625 ns 0-100%), as in every
# cell lab; the supply current measured is the slice's alone.
# Outputs are TG nodes (non-restoring): each must come within 5% of its rail
# (swing 0.05) by the end of every vector; read at 98% of the step.
# period_ns / period_ss_ns: measured with `slice.tcl ... --settle` (all 512
# vectors at a probe period of settle_probe_ns, the last crossing into the 5%
# band after each edge), the slowest settling times about 1.4, rounded up. The
# figures below were measured with a 4 ns probe; it is 6 ns now, so a slower
# layout still shows its settling time. Extracted slice
# (build/cells/hu_ccs4/hu_ccs4_pex.spice of 05:43, 33.58 x 9.52 um): tt 1.771 ns
# (COUT, A=5 B=B CIN=0 after A=4 B=B), ss 2.800 ns (COUT, the worst case A=F B=1
# CIN=0 after A=E B=1): 2.5 ns and 4 ns (read at 98%: 1.38x and 1.40x). The
# stand-in settles in 1.443 / 2.190 ns, the kit adder in 1.060 / 1.760 ns.
# tmax_ns: largest time step of the function runs (0.2 ns reads the same settled
# values as 0.01 ns within 0.5 mV, 32-vector probe; the edges set the step anyway).
# fn_reltol: ngspice reltol of the function and settle runs (the worst case and
# the supply sweep keep run_bench's 1e-4). Settled values only are read there:
# on the extracted slice, 64 vectors, 1e-3 reads them within 1.6 mV of 1e-4 (the
# band is 90 mV at tt) with 0.54x the time points; 512 vectors: 182 s -> about
# 105 s, single thread. A simulator setting, not a pass/fail tolerance.
# fn_chgtol: ngspice chgtol of the function and settle runs (default 1e-14 C).
# Measured on the extracted slice, 64 vectors at tt: 1e-13 takes 9% fewer Newton
# iterations (5730 against 6299) and reads every settled value within 1.8 mV of
# 1e-14 (the band is 90 mV at tt); trtol 10 or a tmax of 0.4-1 ns saved 3-16%
# more but moved settled values up to 7-15 mV, so they were left out. Again a
# simulator setting, not a pass/fail tolerance.
# vectors_tt, vectors_ss: the function sets at tt (all 512) and ss (every carry
# ripple of at least 2 bits, both ways: lib/check/slice.tcl slice_vectors).
# worst_T_ns: the period T of eq. 27 for the worst case: one rise and one fall of
# B0 (A=F B=1 CIN=0 and back), each half T/2 = 4 ns, the ss step (the worst case
# is the slowest vector at ss). Pav scales as 1/T; the energy per cycle does not.
# worst_tmax_ns: largest time step of the worst-case run (its edges are timed).
# Lowest supply: 0.1 V steps from 1.8 V, tt 25 C, outputs within 10% of the rail
# after vmin_period_ns per vector. Near threshold the answer depends on the time
# allowed (stand-in, measured: 20 ns per vector -> 1.0 V, 200 ns -> 0.8 V,
# 1 us -> 0.7 V, 10 us -> 0.6 V): 1 us per vector (1 MHz, about 1000x the 1.8 V
# delay) is the stated condition.
set bench {
    load_ff         4
    slew_ns         0.05
    swing           0.05
    period_ns       2.5
    period_ss_ns    4
    settle_probe_ns 6
    tmax_ns         0.2
    fn_reltol       1e-3
    fn_chgtol       1e-13
    vectors_tt      all
    vectors_ss      carry
    worst_T_ns      8
    worst_tmax_ns   0.01
    vmin_swing      0.10
    vmin_period_ns  1000
    vmin_supplies   {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0 0.9 0.8 0.7 0.6 0.5 0.4 0.3}
}
