# Bench of lab inv_hs: lab inv's load and slew (about FO4 of hu_inv_1), so the
# two inverters compare on one bench. Budgets are ratios to the reference's
# extracted figures at tt.
set bench {
    load_ff        8
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
