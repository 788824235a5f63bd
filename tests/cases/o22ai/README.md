Broken answers for lab o22ai. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A1 and A2 exchanged: A1 now drives the pfet at the VPWR side of its stack (the function is unchanged, the topology is not) | LVS |
| no_inner_via.mag | the mcon from the middle m column to the met1 bar left out (li1 and met1 still drawn): A1's and B1's nfets are cut off from the other pair, so A2 & B1 no longer pulls Y down | LVS, function tt, function ss |
| li_spacing_cut.mag | B2's pad widened to 0.07 um from Y where it crosses the gap (li.3 asks 0.17) | Magic DRC, KLayout DRC |
