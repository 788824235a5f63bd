# Lab nand2: the reference's figures, measured from cells/hu_nand2_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:nand2).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 154.60035000000002 energy_fj 19.9809297 cin_ff 1.4608333333333332 energy_vpwr_fj 16.41916098 ok 1 bad {} leak_pw 1.3738816575000001}
    areas {hu_nand2_1 3.2844}
}
