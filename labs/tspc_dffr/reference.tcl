# Lab tspc_dffr: the reference's figures, measured from cells/hu_dfrtp_tspc_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:tspc_dffr).
set reference {
    measured seq_figures.txt
    figures {tt_025C_1v80 {ok 1 bad {} h0_fj 67.71575874375002 h0_cell_fj 18.199125000000002 h1_fj 50.01500772000001 h1_cell_fj -0.0027997425 e50_fj 72.0121006125 e50_cell_fj 17.89723125 e0_fj 58.865383231875015 e0_cell_fj 9.098162628750002 clkq_ps 227.013} ss_100C_1v60 {ok 1 bad {} held_ns 100000 lost_ns {} fmin_mhz 0.01}}
    areas {hu_dfrtp_tspc_1 10.9480}
}
