# Lab buf_hs: the reference's figures, measured from cells/hu_hs_buf_2/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:buf_hs).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 180.85425 energy_fj 43.9477479 cin_ff 1.9042666666666666 energy_vpwr_fj 40.631310000000006 ok 1 bad {} leak_pw 409.18949999999995}
    areas {hu_hs_buf_2 7.6636}
}
