Broken answers for lab or3. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A and C exchanged: A now drives the NOR pfet at the VPWR end of the stack (the function is unchanged, the topology is not) | LVS |
| no_nd_pdc.mag | the only contact from the NOR output to its pfet stack is gone (diffusion and li1 left in place): the NOR output has no pull-up | LVS, function tt, function ss |
| met1_rail_spacing.mag | the met1 bar joining the NOR's nfet drains widened down to 0.06 um from the VGND rail (met1.2 asks 0.14) | Magic DRC, KLayout DRC |
