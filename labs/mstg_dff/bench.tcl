# Bench of lab mstg_dff (lib/check/seqsim.tcl), the same as tspc_dff's so that
# the flops compare: 500 MHz, 6.7 fF on Q, CLK through hu_buf_2, D through
# hu_inv_1, every supply counted; energy at 0% and 50% data activity (seed 11).
# Budgets: each energy within budget_energy x the reference's. The flop is
# static (no dynamic node): the hold sweep at ss 100C stops at a 1 us period
# (margin_max_ns), the bound (hold_fmin_mhz 1, as tspc_dff's).
set bench {
    load_ff        6.7
    slew_ns        0.05
    period_ns      2
    seed           11
    budget_energy  1.10
    hold_fmin_mhz  1.0
    margin_max_ns  1000
}
