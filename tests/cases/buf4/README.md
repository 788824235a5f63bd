Broken answers for lab buf4. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| no_jumper_via.mag | the mcon under the met1 jumper on the first X column's pfet drain left out (li1 and met1 still drawn): that finger's pfet drain is cut off from X, which the other three fingers still drive | LVS |
| li_spacing_cut.mag | A's pad widened to 0.07 um from the n1 column where it steps out to the cell edge (li.3 asks 0.17) | Magic DRC, KLayout DRC |
