# Lab inv2: the reference's figures, measured from cells/hu_inv_2/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:inv2).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 159.53285 energy_fj 36.954153899999994 cin_ff 3.9360444444444447 energy_vpwr_fj 30.221739 ok 1 bad {} leak_pw 2.7524088000000004}
    areas {hu_inv_2 4.3792}
}
