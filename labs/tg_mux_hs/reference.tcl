# Lab tg_mux_hs: the reference's figures, measured from cells/hu_hs_mux2_tg_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:tg_mux_hs).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 170.77415 energy_fj 19.613719800000002 cin_ff 2.8906833333333335 energy_vpwr_fj 3.9299814 ok 1 bad {} leak_pw 13.470872175000002}
    areas {hu_hs_mux2_tg_1 8.7584}
}
