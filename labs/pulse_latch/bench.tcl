# Bench of lab pulse_latch: the flops' bench (lib/check/seqsim.tcl, as tspc_dff and
# mstg_dff: 500 MHz, 6.7 fF on Q, CLK through hu_buf_2 into the pgen, D through
# hu_inv_1 into the latch, every supply counted, seed 11) run on the pair.
# Budgets: each energy within budget_energy x the reference pair's; the value
# held for the longest period tried at ss (the latch is static: bound 0.01 MHz);
# the pulse at ss at least margin_ratio x the latch's narrowest write pulse at ss.
set bench {
    load_ff        6.7
    slew_ns        0.05
    period_ns      2
    seed           11
    budget_energy  1.10
    hold_fmin_mhz  0.01
    margin_ratio   1.5
}
