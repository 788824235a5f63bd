# Bench of lab buf. Load: 15 fF = the 4-mux select load the carry-out buffer drives
# in a 4-bit CCS slice: 4 x the S pin of hu_mux2_tg_1 (3.739 fF extracted,
# `hulvet ref tg_mux`, cells/hu_mux2_tg_1/hu_mux2_tg_1__tt_025C_1v80.lib) = 14.95 fF,
# rounded to the fF.
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        15
    slew_ns        0.05
    period_ns      2
    swing          0.1
    budget_energy  1.10
    budget_tpd     1.10
}
