# Bench of lab pulse_latch: the flops' bench (lib/check/seqsim.tcl, as tspc_dff and
# mstg_dff: 500 MHz, 6.7 fF on Q, CLK through hu_buf_2 into the pgen, D through
# hu_inv_1 into the latch, every supply counted, seed 11) run on the pair.
# The pair's hold time is its pulse: P falls about 0.6 ns after CLK at ss, so
# the function sequence's D glitch inside the CLK high phase comes at 0.4 - 0.48
# of the period (0.8 - 0.96 ns after the rise) instead of the flops' 0.15 - 0.35.
# Budgets: each energy within budget_energy x the reference pair's; the latch is
# static, the hold sweep stops at a 1 us period (the bound, 1 MHz); the pulse at
# ss at least margin_ratio x the latch's narrowest write pulse at ss.
set bench {
    load_ff        6.7
    slew_ns        0.05
    period_ns      2
    seed           11
    glitch         {0.4 0.48}
    budget_energy  1.10
    hold_fmin_mhz  1.0
    margin_max_ns  1000
    margin_ratio   1.5
}
