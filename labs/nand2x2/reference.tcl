# Lab nand2x2: the reference's figures, measured from cells/hu_nand2_2/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:nand2x2).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 177.36875 energy_fj 39.2096979 cin_ff 2.7238944444444444 energy_vpwr_fj 32.6429703 ok 1 bad {} leak_pw 2.746607265}
    areas {hu_nand2_2 5.4740}
}
