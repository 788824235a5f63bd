# Lab o21ai: the reference's figures, measured from cells/hu_o21ai_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:o21ai).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 231.03095 energy_fj 21.5839899 cin_ff 1.3340444444444444 energy_vpwr_fj 18.1559898 ok 1 bad {} leak_pw 1.7308584675}
    areas {hu_o21ai_1 4.3792}
}
