# Lab a21oi: the reference's figures, measured from cells/hu_a21oi_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:a21oi).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 223.97639999999998 energy_fj 21.6693387 cin_ff 1.4477222222222221 energy_vpwr_fj 18.2939067 ok 1 bad {} leak_pw 1.4197343175000001}
    areas {hu_a21oi_1 4.3792}
}
