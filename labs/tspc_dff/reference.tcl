# Lab tspc_dff: the reference's figures, measured from cells/hu_dfxtp_tspc_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:tspc_dff).
set reference {
    measured seq_figures.txt
    figures {tt_025C_1v80 {ok 1 bad {} h0_fj 63.81259903125001 h0_cell_fj 12.724931250000001 h1_fj 50.518649919375 h1_cell_fj 0.004225606875 e50_fj 70.71241500000001 e50_cell_fj 15.635981249999999 e0_fj 57.165624475312505 e0_cell_fj 6.3645784284375 clkq_ps 215.7229} ss_100C_1v60 {ok 1 bad {} held_ns 100000 lost_ns {} fmin_mhz 0.01}}
    areas {hu_dfxtp_tspc_1 10.9480}
}
