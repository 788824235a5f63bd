# Lab inv2: the reference's figures, measured from cells/hu_inv_2/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:inv2).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 159.50834999999998 energy_fj 37.0071279 cin_ff 3.945222222222222 energy_vpwr_fj 30.258846000000002 ok 1 bad {} leak_pw 2.7521757000000004}
    areas {hu_inv_2 3.2844}
}
