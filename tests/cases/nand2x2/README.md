Broken answers for lab nand2x2. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A and B exchanged: A now drives the nfets at the ground side of the stacks (the function is unchanged, the topology is not) | LVS |
| no_b_via_right.mag | the li1-met1 via on the right B pad is gone (li1 and met1 left in place): the second B finger's gates float, the function still settles but the cell is a half-drive NAND | LVS, energy and delay |
| met1_spacing_cut.mag | the right B pad's met1 widened left to 0.07 um from the Y riser (met1.2 asks 0.14) | Magic DRC, KLayout DRC |
