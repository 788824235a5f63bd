# Lab buf8: the reference's figures, measured from cells/hu_buf_8/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:buf8).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 259.3479 energy_fj 146.7956169 cin_ff 3.739761111111111 energy_vpwr_fj 140.38488 ok 1 bad {} leak_pw 13.774131000000002}
    areas {hu_buf_8 12.0428}
}
