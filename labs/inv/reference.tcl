# Lab inv: the reference's figures, measured from cells/hu_inv_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:inv).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 141.40445 energy_fj 19.4953869 cin_ff 2.1078166666666664 energy_vpwr_fj 15.8380272 ok 1 bad {} leak_pw 1.3767426000000003}
    areas {hu_inv_1 3.2844}
}
