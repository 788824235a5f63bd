# Lab mux2i: the reference's figures, measured from cells/hu_mux2i_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:mux2i).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 283.47925 energy_fj 29.809791 cin_ff 4.124227777777778 energy_vpwr_fj 22.740336 ok 1 bad {} leak_pw 3.1589779500000006}
    areas {hu_mux2i_1 7.6636}
}
