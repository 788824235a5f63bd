# Lab fa_tg: the reference's figures, measured from cells/hu_fa_tg_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:fa_tg).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 322.1931 energy_fj 71.5276251 cin_ff 6.182277777777777 energy_vpwr_fj 30.221819999999997 ok 1 bad {} leak_pw 13.370868000000002}
    areas {hu_fa_tg_1 27.3700}
}
