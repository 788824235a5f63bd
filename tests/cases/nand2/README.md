Broken answers for lab nand2. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A and B exchanged: A now drives the nfet at the ground side of the stack (the function is unchanged, the topology is not) | LVS |
| no_output_ndc.mag | the only contact from Y to the A nfet drain is gone (diffusion and li1 left in place) | LVS, function tt, function ss |
| li_spacing_cut.mag | the A pin widened to 0.07 um from the Y strip (li.3 asks 0.17) | Magic DRC, KLayout DRC |
