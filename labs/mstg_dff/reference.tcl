# Lab mstg_dff: the reference's figures, measured from cells/hu_dfxtp_mstg_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:mstg_dff).
set reference {
    measured seq_figures.txt
    figures {tt_025C_1v80 {ok 1 bad {} h0_fj 74.18382581250002 h0_cell_fj 16.10218125 h1_fj 74.32262775 h1_cell_fj 16.50465 e50_fj 100.23362437499999 e50_cell_fj 35.1689625 e0_fj 74.25322678125 e0_cell_fj 16.303415625 clkq_ps 265.37165} ss_100C_1v60 {ok 1 bad {} held_ns 1000 lost_ns {} fmin_mhz 1.0}}
    areas {hu_dfxtp_mstg_1 24.0856}
}
