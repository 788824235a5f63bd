# Lab ccs4: the reference's figures, measured from cells/hu_ccs4/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:ccs4).
set reference {
    measured worst_tt.txt
    figures {corner tt_025C_1v80 vdd 1.80 T_ns 8 load_ff 4 slew_ns 0.05 settled 1 ends {{31 15} {f_cout_0 1.799994e+00 f_cout_1 3.637783e-08 f_s0_0 2.858493e-08 f_s0_1 1.799997e+00 f_s1_0 1.728711e-08 f_s1_1 1.799997e+00 f_s2_0 8.195881e-08 f_s2_1 1.799996e+00 f_s3_0 4.289432e-07 f_s3_1 1.799979e+00}} COUT_tplh_ps 1134.3600000000001 COUT_tphl_ps 1013.86 COUT_tp_ps 1074.1100000000001 S0_tplh_ps 416.4100000000002 S0_tphl_ps 261.1299999999999 S0_tp_ps 338.77000000000004 S1_tplh_ps 457.0700000000012 S1_tphl_ps 482.4199999999997 S1_tp_ps 469.74500000000046 S2_tplh_ps 733.9900000000002 S2_tphl_ps 824.2599999999998 S2_tp_ps 779.125 S3_tplh_ps 1025.0600000000002 S3_tphl_ps 1152.8200000000002 S3_tp_ps 1088.94 slowest_sum S3 tp_ps 1088.94 tp_output S3 energy_fj 515.6586000000001 pav_uw 64.457325 pdp_j 7.01901594855e-14 edp_js 7.643287227014037e-23}
    areas {hu_ccs4 319.6816}
}
