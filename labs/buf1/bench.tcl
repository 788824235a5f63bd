# Bench of lab buf1. Load: 8 fF, the inv lab's FO4 (4 x hu_inv_1's 2.1 fF input,
# extracted): buf_1 drives what inv_1 drives, only without inverting.
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        8
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
