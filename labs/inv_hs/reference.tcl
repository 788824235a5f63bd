# Lab inv_hs: the reference's figures, measured from cells/hu_hs_inv_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:inv_hs).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 131.41910000000001 energy_fj 19.019961900000002 cin_ff 1.9803944444444446 energy_vpwr_fj 15.580705499999997 ok 1 bad {} leak_pw 102.29723883000001}
    areas {hu_hs_inv_1 3.2844}
}
