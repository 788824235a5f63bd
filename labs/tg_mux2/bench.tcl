# Bench of lab tg_mux2. Load: 6 fF, about the select input S of the next slice's
# CLA_MUX (this cell: 5.6 fF extracted, `hulvet ref tg_mux2`) plus wire.
# X is the raw transmission-gate node (non-restoring): it must still come within
# 5% of the rails at the end of every vector (swing 0.05).
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        6
    slew_ns        0.05
    period_ns      2
    swing          0.05
    budget_energy  1.10
    budget_tpd     1.10
}
