# Lab tg_mux2_hs: the reference's figures, measured from cells/hu_hs_mux2_tg_2/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:tg_mux2_hs).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 218.13615 energy_fj 31.605238800000002 cin_ff 3.4998277777777775 energy_vpwr_fj 5.187186 ok 1 bad {} leak_pw 15.549176182500002}
    areas {hu_hs_mux2_tg_2 10.9480}
}
