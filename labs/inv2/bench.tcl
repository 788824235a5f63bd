# Bench of lab inv2. Load: about FO4 of hu_inv_2 (4 x its 3.93 fF input, extracted: hulvet ref inv2).
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        16
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
