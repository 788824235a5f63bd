# Bench of lab tg_mux2_hs: lab tg_mux2's (6 fF, about the select input of the next
# slice's CLA_MUX; X within 5% of the rails at the end of every vector), so the
# speed mux and hu_mux2_tg_2 compare on one bench. Budgets are ratios to the
# reference's extracted figures at tt.
set bench {
    load_ff        6
    slew_ns        0.05
    period_ns      2
    swing          0.05
    budget_energy  1.10
    budget_tpd     1.10
}
