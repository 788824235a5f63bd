# Lab ccs4: the reference's figures, measured from cells/hu_ccs4/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:ccs4).
set reference {
    measured worst_tt.txt
    figures {corner tt_025C_1v80 vdd 1.80 T_ns 8 load_ff 4 slew_ns 0.05 settled 1 COUT_tplh_ps 1134.8299999999995 COUT_tphl_ps 1013.86 COUT_tp_ps 1074.3449999999998 S0_tplh_ps 416.4100000000002 S0_tphl_ps 261.1599999999995 S0_tp_ps 338.78499999999985 S1_tplh_ps 457.0700000000012 S1_tphl_ps 482.88999999999976 S1_tp_ps 469.9800000000005 S2_tplh_ps 733.9800000000004 S2_tphl_ps 824.7299999999999 S2_tp_ps 779.3550000000001 S3_tplh_ps 1025.0600000000002 S3_tphl_ps 1153.2799999999995 S3_tp_ps 1089.1699999999998 slowest_sum S3 tp_ps 1089.1699999999998 tp_output S3 energy_fj 515.619 pav_uw 64.45237499999999 pdp_j 7.019959327874998e-14 edp_js 7.645929101141611e-23}
    areas {hu_ccs4 319.6816}
}
