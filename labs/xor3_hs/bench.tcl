# Bench of lab xor3_hs: lab xor3's (8 fF, about FO4 of hu_inv_1; X within 5% of
# the rails by the end of every 3 ns vector), so the speed XOR and hu_xor3_tg_1
# compare on one bench. Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        8
    slew_ns        0.05
    period_ns      3
    swing          0.05
    budget_energy  1.10
    budget_tpd     1.10
}
