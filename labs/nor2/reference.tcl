# Lab nor2: the reference's figures, measured from cells/hu_nor2_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:nor2).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 178.08620000000002 energy_fj 25.992486900000003 cin_ff 3.1953222222222224 energy_vpwr_fj 19.857051809999998 ok 1 bad {} leak_pw 2.757627}
    areas {hu_nor2_1 6.5688}
}
