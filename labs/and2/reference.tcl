# Lab and2: the reference's figures, measured from cells/hu_and2_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:and2).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 184.42524999999998 energy_fj 28.9080207 cin_ff 1.4359277777777777 energy_vpwr_fj 25.53363 ok 1 bad {} leak_pw 5.380685999999999}
    areas {hu_and2_1 7.6636}
}
