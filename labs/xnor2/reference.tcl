# Lab xnor2: the reference's figures, measured from cells/hu_xnor2_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:xnor2).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 244.19095000000002 energy_fj 24.3645039 cin_ff 3.0452111111111106 energy_vpwr_fj 17.128476000000003 ok 1 bad {} leak_pw 3.4804152}
    areas {hu_xnor2_1 7.6636}
}
