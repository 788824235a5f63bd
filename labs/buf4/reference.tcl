# Lab buf4: the reference's figures, measured from cells/hu_buf_4/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:buf4).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 237.81844999999998 energy_fj 75.27278970000002 cin_ff 1.9276388888888887 energy_vpwr_fj 71.91477 ok 1 bad {} leak_pw 6.874947000000001}
    areas {hu_buf_4 6.5688}
}
