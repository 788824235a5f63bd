# Lab tg_mux2: the reference's figures, measured from cells/hu_mux2_tg_2/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:tg_mux2).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 237.9948 energy_fj 31.695058799999998 cin_ff 3.5263444444444443 energy_vpwr_fj 5.277357 ok 1 bad {} leak_pw 10.166997037499998}
    areas {hu_mux2_tg_2 10.9480}
}
