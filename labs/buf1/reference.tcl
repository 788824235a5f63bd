# Lab buf1: the reference's figures, measured from cells/hu_buf_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:buf1).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 179.02895 energy_fj 24.235031699999997 cin_ff 1.9352944444444442 energy_vpwr_fj 20.866464 ok 1 bad {} leak_pw 2.753595}
    areas {hu_buf_1 4.3792}
}
