# Bench of lab fa_tg. Load: 9 fF, about one carry input of the next adder in a
# ripple chain (COUT drives the next hu_fa_tg_1's CIN: one inverter gate, two TG
# gates' worth of diffusion and wire; input A of this cell extracts at 9.25 fF,
# hulvet check fa_tg). SUM and COUT are TG nodes (non-restoring): each must come
# within 5% of its rail by the end of every vector (swing 0.05).
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        9
    slew_ns        0.05
    period_ns      4
    swing          0.05
    budget_energy  1.10
    budget_tpd     1.10
}
