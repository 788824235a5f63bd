Broken answers for lab nor2. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| no_pullup_pdc.mag | both contacts from Y to the shared drain of the two series pfet stacks are gone (diffusion and li1 left in place): the pull-up is cut off the output | LVS, function tt, function ss |
| li_spacing_cut.mag | the B pad widened to 0.07 um from the Y strip (li.3 asks 0.17) | Magic DRC, KLayout DRC |
