# Lab inv8: the reference's figures, measured from cells/hu_inv_8/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:inv8).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 278.00435 energy_fj 138.46593600000003 cin_ff 14.943 energy_vpwr_fj 113.69219400000001 ok 1 bad {} leak_pw 10.995351300000001}
    areas {hu_inv_8 9.8532}
}
