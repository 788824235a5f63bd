# Lab ccs_sweep: description and grading rules, read by labs/ccs_sweep/sweep.tcl.
# (Named lab_sweep.tcl, not lab.tcl, until ::hv::ref, make test and make report
# know a sweep lab: every labs/*/lab.tcl is taken for a one-cell lab there.)
#
# The student changes the sizing: the list in variants.tcl (mux specs {NF WP})
# and, for new sizes, the mux frame cells/hu_mux2_tg_2/layout.tcl through its
# HU_MUX_* parameters. Graded (tclsh labs/ccs_sweep/sweep.tcl --grade):
#   every variant: Magic DRC 0 (slice and muxes), LVS PASS with sizes, the worst
#   case settles (outputs within the bench swing band);
#   the table holds at least min_variants sizings, among them all-equal-minimum
#   (CLA = CCS = {1 0.42}) and at least one with the CLA larger than the CCS;
#   the variant named in `choice` (the student's pick) is within choice_margin
#   of the shortest slice tp of the table.
set lab {
    title         "CCS slice sizing sweep: CLA_MUX vs CCS_MUX, Table 2 of the document after extraction"
    cell          hu_ccs4
    kind          sweep
    corner        tt_025C_1v80
    min_variants  5
    choice        c2ps1
    choice_margin 0.02
}
