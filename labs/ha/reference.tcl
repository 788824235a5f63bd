# Lab ha: the reference's figures, measured from cells/hu_ha_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:ha).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 259.81345000000005 energy_fj 57.01358790000001 cin_ff 3.1712166666666666 energy_vpwr_fj 51.489900000000006 ok 1 bad {} leak_pw 6.85647}
    areas {hu_ha_1 12.0428}
}
