# Lab and3: the reference's figures, measured from cells/hu_and3_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:and3).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 213.8322 energy_fj 25.892508599999996 cin_ff 1.4162222222222223 energy_vpwr_fj 22.557941999999997 ok 1 bad {} leak_pw 3.3523267499999996}
    areas {hu_and3_1 5.4740}
}
