# Lab or2: the reference's figures, measured from cells/hu_or2_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:or2).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 212.68885 energy_fj 35.5358079 cin_ff 3.253188888888889 energy_vpwr_fj 29.59362 ok 1 bad {} leak_pw 4.264818750000001}
    areas {hu_or2_1 9.8532}
}
