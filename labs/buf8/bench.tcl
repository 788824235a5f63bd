# Bench of lab buf8. Load: 61 fF, the inv8 lab's load (about FO4 of an eight-finger
# inverter): buf_8 drives what inv_8 drives.
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        61
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
