# Bench of lab inv8. Load: 61 fF, about FO4 of hu_inv_8 (twice hu_inv_4's 7.65 fF
# input, extracted, times four), as the inv and inv4 labs load their cells.
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        61
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
