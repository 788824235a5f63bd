# Lab xor3_hs: the reference's figures, measured from cells/hu_hs_xor3_tg_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:xor3_hs).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 396.0224 energy_fj 46.749636 cin_ff 3.6509166666666673 energy_vpwr_fj 40.452299999999994 ok 1 bad {} leak_pw 666.4182750000001}
    areas {hu_hs_xor3_tg_1 26.2752}
}
