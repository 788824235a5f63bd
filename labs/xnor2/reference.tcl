# Lab xnor2: the reference's figures, measured from cells/hu_xnor2_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:xnor2).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 241.8948 energy_fj 24.121584900000002 cin_ff 3.072877777777778 energy_vpwr_fj 16.922529 ok 1 bad {} leak_pw 3.4804196999999997}
    areas {hu_xnor2_1 7.6636}
}
