Broken answers for lab inv2. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.
`tclsh tests/cases/inv2/make_cases.tcl` writes them from the reference's layout source, each
damage drawn by Magic before the save (tests/cases/damaged_layout.tcl).

| file | damage | must fail |
|---|---|---|
| no_drain_ndc.mag | the only contact from Y to the shared nfet drain (x 0.69) is gone (diffusion and li1 left in place): neither nfet finger reaches Y | LVS, function tt, function ss |
| li_spacing_cut.mag | the Y pin widened left to 0.07 um from the A pin (li.3 asks 0.17; Magic's core rule li.c2 0.14) | Magic DRC, KLayout DRC |
