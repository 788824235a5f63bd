# Lab tspc_dff: the reference's figures, measured from cells/hu_dfxtp_tspc_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:tspc_dff).
set reference {
    measured seq_figures.txt
    figures {tt_025C_1v80 {ok 1 bad {} q_samples {0.9 1.793226 x 2.9 1.799992 1 4.9 -1.363924e-5 0 6.9 -1.341242e-5 0 8.9 1.8 1 10.9 1.799992 1 12.9 -1.34126e-5 0 20.9 1.8 1 22.9 1.799992 1 24.9 -1.363264e-5 0 32.9 -1.341242e-5 0 34.9 1.8 1 36.9 1.799992 1 38.9 -1.363264e-5 0 40.9 -1.349732e-5 0 42.9 1.799992 1 44.8 -1.654511e-5 0} h0_fj 63.81259903125001 h0_cell_fj 12.724931250000001 h1_fj 50.518649919375 h1_cell_fj 0.004225606875 e50_fj 70.71241500000001 e50_cell_fj 15.635981249999999 e0_fj 57.165624475312505 e0_cell_fj 6.3645784284375 clkq_ps 215.7229} ss_100C_1v60 {ok 1 bad {} q_samples {0.9 1.60001 x 2.9 1.599957 1 4.9 1.852237e-5 0 6.9 -2.570642e-5 0 8.9 1.600019 1 10.9 1.599957 1 12.9 -2.582826e-5 0 20.9 1.599971 1 22.9 1.599957 1 24.9 1.851212e-5 0 32.9 -2.613606e-5 0 34.9 1.600019 1 36.9 1.599957 1 38.9 1.851191e-5 0 40.9 -2.95124e-5 0 42.9 1.599944 1 44.8 -2.765819e-5 0} held_ns 100000 lost_ns {} fmin_mhz 0.01}}
    areas {hu_dfxtp_tspc_1 10.9480}
}
