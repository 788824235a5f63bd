# Lab nand3: the reference's figures, measured from cells/hu_nand3_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:nand3).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 176.4436 energy_fj 20.818291499999997 cin_ff 1.446361111111111 energy_vpwr_fj 17.3129481 ok 1 bad {} leak_pw 1.03281000975}
    areas {hu_nand3_1 4.3792}
}
