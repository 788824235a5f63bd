# Lab nand2x2: the reference's figures, measured from cells/hu_nand2_2/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:nand2x2).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 177.30795 energy_fj 39.21410790000001 cin_ff 2.716016666666667 energy_vpwr_fj 32.6643921 ok 1 bad {} leak_pw 2.74660146}
    areas {hu_nand2_2 5.4740}
}
