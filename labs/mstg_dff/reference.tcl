# Lab mstg_dff: the reference's figures, measured from cells/hu_dfxtp_mstg_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:mstg_dff).
set reference {
    measured seq_figures.txt
    figures {tt_025C_1v80 {ok 1 bad {} h0_fj 74.06476408125 h0_cell_fj 16.07985 h1_fj 74.2012261875 h1_cell_fj 16.482656249999998 e50_fj 100.13142375 e50_cell_fj 35.14989375 e0_fj 74.132995134375 e0_cell_fj 16.281253125 clkq_ps 265.43075} ss_100C_1v60 {ok 1 bad {} held_ns 1000 lost_ns {} fmin_mhz 1.0}}
    areas {hu_dfxtp_mstg_1 24.0856}
}
