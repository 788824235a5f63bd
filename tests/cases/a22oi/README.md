Broken answers for lab a22oi. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A1 and A2 exchanged: A1 now drives the nfet at the ground side of its stack (the function is unchanged, the topology is not) | LVS |
| no_output_pdc.mag | Y's only pfet contact left out (diffusion and li1 left in place): the pull-up network reaches no output, Y never rises | LVS, function tt, function ss |
| li_spacing_cut.mag | B1's pad widened to 0.07 um from Y where it crosses the gap (li.3 asks 0.17) | Magic DRC, KLayout DRC |
