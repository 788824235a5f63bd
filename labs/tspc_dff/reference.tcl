# Lab tspc_dff: the reference's figures, measured from cells/hu_dfxtp_tspc_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:tspc_dff).
set reference {
    measured seq_figures.txt
    figures {tt_025C_1v80 {ok 1 bad {} h0_fj 63.7162646625 h0_cell_fj 12.72211875 h1_fj 50.416288115625 h1_cell_fj 0.0017919281250000005 e50_fj 70.59922875 e50_cell_fj 15.62383125 e0_fj 57.0662763890625 e0_cell_fj 6.3619553390625 clkq_ps 215.64785} ss_100C_1v60 {ok 1 bad {} held_ns 100000 lost_ns {} fmin_mhz 0.01}}
    areas {hu_dfxtp_tspc_1 10.9480}
}
