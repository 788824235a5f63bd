# Lab inv4: the reference's figures, measured from cells/hu_inv_4/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:inv4).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 200.4108 energy_fj 71.1867969 cin_ff 7.657444444444444 energy_vpwr_fj 58.305015000000004 ok 1 bad {} leak_pw 5.4987813}
    areas {hu_inv_4 5.4740}
}
