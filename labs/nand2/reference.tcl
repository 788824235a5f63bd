# Lab nand2: the reference's figures, measured from cells/hu_nand2_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:nand2).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 158.673 energy_fj 20.0807487 cin_ff 1.5317166666666666 energy_vpwr_fj 16.3699848 ok 1 bad {} leak_pw 1.373928354}
    areas {hu_nand2_1 4.3792}
}
