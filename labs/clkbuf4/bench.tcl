# Bench of lab clkbuf4. Load: 31 fF, the inv4 lab's FO4 (4 x hu_inv_4's 7.65 fF input,
# extracted): a clock buffer of the tree drives four buffers or a few flops; the buf4 lab's load keeps the two comparable.
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        31
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
