# Lab inv4: the reference's figures, measured from cells/hu_inv_4/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:inv4).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 200.68574999999998 energy_fj 71.17860690000002 cin_ff 7.652777777777779 energy_vpwr_fj 58.30713000000001 ok 1 bad {} leak_pw 5.510176199999999}
    areas {hu_inv_4 6.5688}
}
