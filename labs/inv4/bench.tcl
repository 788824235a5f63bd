# Bench of lab inv4. Load: about FO4 of hu_inv_4 (4 x its 7.65 fF input, extracted: hulvet ref inv4).
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        31
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
