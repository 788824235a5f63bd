# Lab xor3: the reference's figures, measured from cells/hu_xor3_tg_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:xor3).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 432.2009 energy_fj 47.852586 cin_ff 3.752555555555556 energy_vpwr_fj 41.38344 ok 1 bad {} leak_pw 10.7260155}
    areas {hu_xor3_tg_1 25.1804}
}
