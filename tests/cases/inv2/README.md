Broken answers for lab inv2. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| no_drain_ndc.mag | the only contact from Y to the shared nfet drain is gone (diffusion and li1 left in place): neither nfet finger reaches Y | LVS, function tt, function ss |
| li_spacing_cut.mag | the Y strip widened to 0.07 um from the A strip (li.3 asks 0.17) | Magic DRC, KLayout DRC |
