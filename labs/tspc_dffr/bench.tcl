# Bench of lab tspc_dffr (lib/check/seqsim.tcl): lab tspc_dff's bench, so the two
# flops and the kit's dfxtp_1 / dfrtp_1 compare on one footing. 500 MHz, 6.7 fF on
# Q, CLK through hu_buf_2, D through hu_inv_1, RESET_B held high by its own source
# (counted) except in the function sequence's clears. Energy per cycle at 0% (mean
# of D held 0 and held 1) and 50% data activity (the fixed shuffle of 16 toggles in
# 32 cycles), every supply counted. Budgets: each energy within budget_energy x the
# reference's; the value held for one clock period at ss 100C must survive at
# hold_fmin_mhz (a period of 1 us): the bound this lab states.
set bench {
    load_ff        6.7
    slew_ns        0.05
    period_ns      2
    seed           11
    budget_energy  1.10
    hold_fmin_mhz  1.0
}
