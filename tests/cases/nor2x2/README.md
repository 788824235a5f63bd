Broken answers for lab nor2x2. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A and B exchanged: A now drives the pfets at the VPWR end of the stacks (the function is unchanged, the topology is not) | LVS |
| no_output_pdc.mag | the only contact from Y to the shared pfet drain is gone (diffusion and li1 left in place): Y has no pull-up | LVS, function tt, function ss |
| li_spacing_cut.mag | the A pin extended down to 0.07 um from the nfet Y drain's li1 (li.3 asks 0.17) | Magic DRC, KLayout DRC |
