# Lab mstg_dff: the reference's figures, measured from cells/hu_dfxtp_mstg_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:mstg_dff).
set reference {
    measured seq_figures.txt
    figures {tt_025C_1v80 {ok 1 bad {} q_samples {0.9 -7.293064e-8 x 2.9 1.799975 1 4.9 -1.062619e-6 0 6.9 -1.34404e-6 0 8.9 1.799993 1 10.9 1.799976 1 12.9 -1.34219e-6 0 20.9 1.8 1 22.9 1.799976 1 24.9 -1.048999e-6 0 32.9 -1.344061e-6 0 34.9 1.799993 1 36.9 1.799976 1 38.9 -1.048999e-6 0 40.9 -1.345621e-6 0 42.9 1.799975 1 44.8 -3.153829e-6 0} h0_fj 74.18382581250002 h0_cell_fj 16.10218125 h1_fj 74.32262775 h1_cell_fj 16.50465 e50_fj 100.23362437499999 e50_cell_fj 35.1689625 e0_fj 74.25322678125 e0_cell_fj 16.303415625 clkq_ps 265.37165} ss_100C_1v60 {ok 1 bad {} q_samples {0.9 0.7113239 x 2.9 1.599824 1 4.9 -2.012457e-5 0 6.9 -2.15386e-5 0 8.9 1.599977 1 10.9 1.599837 1 12.9 -3.019184e-5 0 20.9 1.599931 1 22.9 1.599837 1 24.9 -2.010862e-5 0 32.9 0.000144306 0 34.9 1.599977 1 36.9 1.59983 1 38.9 -1.585241e-5 0 40.9 0.0001155176 0 42.9 1.599698 1 44.8 4.581408e-5 0} held_ns 1000 lost_ns {} fmin_mhz 1.0}}
    areas {hu_dfxtp_mstg_1 24.0856}
}
