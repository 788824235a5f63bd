# Lab clkbuf4: the reference's figures, measured from cells/hu_clkbuf_4/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:clkbuf4).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 239.71455 energy_fj 73.39727970000001 cin_ff 1.7913722222222221 energy_vpwr_fj 70.27065 ok 1 bad {} leak_pw 6.716673}
    areas {hu_clkbuf_4 6.5688}
}
