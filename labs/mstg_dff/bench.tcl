# Bench of lab mstg_dff (lib/check/seqsim.tcl), the same as tspc_dff's so that
# the flops compare: 500 MHz, 6.7 fF on Q, CLK through hu_buf_2, D through
# hu_inv_1, every supply counted; energy at 0% and 50% data activity (seed 11).
# Budgets: each energy within budget_energy x the reference's. The flop is
# static: it must still hold a value for the longest period the bench tries
# (100 us at ss 100C), the bound stated here as 0.01 MHz.
set bench {
    load_ff        6.7
    slew_ns        0.05
    period_ns      2
    seed           11
    budget_energy  1.10
    hold_fmin_mhz  0.01
}
