# Bench of lab ha. Load: 8 fF on each output, the inv lab's FO4 (4 x hu_inv_1's
# 2.1 fF input, extracted): a carry or sum bit drives inverter-sized gates, and
# the same load keeps the ha, xnor2 and inv figures comparable.
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        8
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
