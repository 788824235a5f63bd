# Lab nor2x2: the reference's figures, measured from cells/hu_nor2_2/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:nor2x2).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 212.28990000000002 energy_fj 38.4247089 cin_ff 2.5057 energy_vpwr_fj 31.908976199999994 ok 1 bad {} leak_pw 2.8197603}
    areas {hu_nor2_2 5.4740}
}
