# Bench of lab xor3. Load: about FO4 of hu_inv_1 (4 x its 2.1 fF input,
# extracted), as in lab inv: the sum bit leaves the CCS slice to a register or
# the next block's input. X is a non-restoring TG node, so it must also reach
# within 5% of the rails (swing 0.05) by the end of every vector. Period 3 ns:
# the slowest vector (ABC=100, a rise of X through invB, two TGs and three
# hvt pfets in series) ends a 2 ns vector at ss only 16 mV inside the 5% band
# (its tail is exponential); the sum is off the adder's critical path (3.4.1).
# Budgets are ratios to the reference's extracted figures at tt.
set bench {
    load_ff        8
    slew_ns        0.05
    period_ns      3
    swing          0.05
    budget_energy  1.10
    budget_tpd     1.10
}
