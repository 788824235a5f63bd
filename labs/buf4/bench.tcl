# Bench of lab buf4. Load: 31 fF, the inv4 lab's FO4 (4 x hu_inv_4's 7.65 fF input,
# extracted): buf_4 drives what inv_4 drives, and the same load keeps the two comparable.
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        31
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
