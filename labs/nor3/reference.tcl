# Lab nor3: the reference's figures, measured from cells/hu_nor3_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:nor3).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 252.9732 energy_fj 20.1166317 cin_ff 1.3253555555555554 energy_vpwr_fj 16.672355279999998 ok 1 bad {} leak_pw 1.4079482550000002}
    areas {hu_nor3_1 4.3792}
}
