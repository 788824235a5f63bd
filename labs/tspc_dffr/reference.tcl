# Lab tspc_dffr: the reference's figures, measured from cells/hu_dfrtp_tspc_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:tspc_dffr).
set reference {
    measured seq_figures.txt
    figures {tt_025C_1v80 {ok 1 bad {} q_samples {0.9 1.751724 x 2.9 1.799992 1 4.9 4.26173e-8 0 6.9 1.628854e-8 0 8.9 1.8 1 10.9 1.799992 1 12.9 1.612745e-8 0 20.9 1.8 1 22.9 1.799992 1 24.9 3.961409e-8 0 32.9 1.645546e-8 0 34.9 1.8 1 36.9 1.799992 1 38.9 3.961407e-8 0 40.9 3.956804e-9 0 42.9 1.799992 1 44.9 1.612746e-8 0 46.9 1.8 1 48.9 2.811572e-6 0 50.9 3.808979e-8 0 52.9 9.360823e-9 0 54.9 1.8 1 56.8 1.799999 1} h0_fj 67.71575874375002 h0_cell_fj 18.199125000000002 h1_fj 50.01500772000001 h1_cell_fj -0.0027997425 e50_fj 72.0121006125 e50_cell_fj 17.89723125 e0_fj 58.865383231875015 e0_cell_fj 9.098162628750002 clkq_ps 227.013} ss_100C_1v60 {ok 1 bad {} q_samples {0.9 1.60002 x 2.9 1.599932 1 4.9 5.942912e-5 0 6.9 -5.184465e-6 0 8.9 1.600039 1 10.9 1.599932 1 12.9 -6.295519e-6 0 20.9 1.600003 1 22.9 1.599932 1 24.9 5.942957e-5 0 32.9 -4.355026e-6 0 34.9 1.600039 1 36.9 1.599932 1 38.9 5.942917e-5 0 40.9 -9.085168e-7 0 42.9 1.599927 1 44.9 -6.2935e-6 0 46.9 1.600039 1 48.9 1.035677e-5 0 50.9 3.642353e-6 0 52.9 2.571578e-5 0 54.9 1.60004 1 56.8 1.600005 1} held_ns 100000 lost_ns {} fmin_mhz 0.01}}
    areas {hu_dfrtp_tspc_1 10.9480}
}
