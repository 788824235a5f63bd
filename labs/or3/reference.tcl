# Lab or3: the reference's figures, measured from cells/hu_or3_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:or3).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 250.8933 energy_fj 26.1112617 cin_ff 1.3133833333333333 energy_vpwr_fj 22.775544 ok 1 bad {} leak_pw 1.843242525}
    areas {hu_or3_1 5.4740}
}
