Broken answers for lab ccs16, written from the reference by `tclsh tests/cases/ccs16/make_cases.tcl`.
Each must be graded FAIL, and each check named in the last column (a prefix of a line of
`hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| carry_link_cut.mag | the carry link between slices 1 and 2 cut: slice 2 opened one level (its wiring as the adder's paint, its cells as the adder's instances) and its CIN strip (met3, x 10.655) cut 0.3 um above the seam at y 19.04, so C7 reaches nothing and slice 2's carry in (its CCS selects and the sum XOR of bit 8) floats | LVS, function tt, function ss |
| met3_seam_spacing.mag | a met3 scrap 0.20 um beside the carry link at the seam of slices 1 and 2 (met3.2 asks 0.30); it floats, so the adder still works | Magic DRC, KLayout DRC |

The worst-case budget (delay and energy within 10% of the reference's) is shown where it sits by make test's gates:budgets (tests/gates.tcl, README: Grading): the reference's measured worst case against each budget moved 1.5% past (FAIL) and inside (PASS).
