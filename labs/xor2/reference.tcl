# Lab xor2: the reference's figures, measured from cells/hu_xor2_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:xor2).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 339.01675 energy_fj 32.8753179 cin_ff 3.0352055555555557 energy_vpwr_fj 27.604889999999997 ok 1 bad {} leak_pw 2.8828251000000003}
    areas {hu_xor2_1 7.6636}
}
