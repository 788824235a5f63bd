Broken answers for lab buf8. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inner_cut.mag | the inner node n1 cut between the stages: a 0.18 um gap in its li1 run along the gap from the stage-1 drain column to the stage-2 contact (DRC-clean), so the eight stage-2 gates float | LVS, function tt, function ss |
| li_spacing_cut.mag | A's pad widened to 0.07 um from the n1 drain column (li.3 asks 0.17) | Magic DRC, KLayout DRC |
