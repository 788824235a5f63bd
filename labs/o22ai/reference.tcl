# Lab o22ai: the reference's figures, measured from cells/hu_o22ai_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:o22ai).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 245.9953 energy_fj 22.7758437 cin_ff 1.304311111111111 energy_vpwr_fj 19.4014512 ok 1 bad {} leak_pw 2.10598414875}
    areas {hu_o22ai_1 6.5688}
}
