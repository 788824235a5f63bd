# Bench of lab inv. Load: about FO4 of hu_inv_1 (4 x its 2.1 fF input, extracted).
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        8
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
