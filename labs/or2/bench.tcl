# Bench of lab or2. Load: four hu_inv_1 inputs (4 x 2.1 fF extracted, about 8 fF),
# the same as the inv lab: in the document the OR feeds the carry logic's inverter-sized
# gates, so an inverter-sized fan-out of four is its natural load.
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        8
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
