# Lab tg_mux: the reference's figures, measured from cells/hu_mux2_tg_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:tg_mux).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 185.46575 energy_fj 19.450333800000003 cin_ff 2.897183333333333 energy_vpwr_fj 3.7049319000000005 ok 1 bad {} leak_pw 6.112553175000001}
    areas {hu_mux2_tg_1 8.7584}
}
