Broken answers for lab ccs4, written from the reference by `tclsh tests/cases/ccs4/make_cases.tcl`.
Each must be graded FAIL, and each check named in the last column (a prefix of a line of
`hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| carry_via_missing.mag | the via2 over the CCS mux output of bit 1 removed: the carry C1 never reaches its met3 riser, so XOR2's C input and the next carry path float | LVS, function tt, function ss |
| cinb_cut.mag | the CINB select column (met3, x 29.415) cut 0.3 um between rows 1 and 2: the CCS muxes of bits 2 and 3 lose their select | LVS, function tt, function ss |
| met2_spacing_cut.mag | a met2 scrap 0.10 um above the A0 track (met2.2 asks 0.14); it floats, and the slice still simulates and works (the bench ties every node to ground through 1 Tohm) | Magic DRC, KLayout DRC |

The worst-case budget (delay and energy within 10% of the reference's) is shown where it sits by make test's gates:budgets (tests/gates.tcl, README: Grading): the reference's measured worst case against each budget moved 1.5% past (FAIL) and inside (PASS).
