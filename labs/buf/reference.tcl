# Lab buf: the reference's figures, measured from cells/hu_buf_2/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:buf).
set reference {
    measured figures_tt.txt
    figures {tpd_ps 199.59865 energy_fj 45.355437900000005 cin_ff 2.020338888888889 energy_vpwr_fj 41.83947 ok 1 bad {} leak_pw 5.507829000000001}
    areas {hu_buf_2 7.6636}
}
