# Bench of lab nor2x2. Load: 16 fF, the FO4 of a two-finger gate (4 x hu_inv_2's 3.93 fF
# input, extracted, as the inv2 lab), as the nand2x2 lab.
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        16
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
