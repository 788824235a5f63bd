# Bench of lab buf_hs: lab buf's (15 fF, the 4-mux select load of the carry-out
# buffer), so the speed buffer and hu_buf_2 compare on one bench.
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        15
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
