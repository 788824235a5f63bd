# Lab a22oi: the reference's figures, measured from cells/hu_a22oi_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:a22oi).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 214.52365 energy_fj 23.515625699999998 cin_ff 1.4172444444444445 energy_vpwr_fj 20.205522 ok 1 bad {} leak_pw 1.78812736875}
    areas {hu_a22oi_1 6.5688}
}
