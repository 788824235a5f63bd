# Bench of lab mux2i. Load: 8 fF, the inv lab's FO4 (4 x hu_inv_1's 2.1 fF input,
# extracted): a restoring mux drives gate inputs like any logic cell, unlike the
# TG muxes whose 4 fF is one select input. Y is driven from the rails, so the
# usual 10% swing applies.
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        8
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
