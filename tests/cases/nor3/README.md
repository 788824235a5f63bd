Broken answers for lab nor3. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A and C exchanged: A now drives the pfet at the VPWR end of the stack (the function is unchanged, the topology is not) | LVS |
| no_output_pdc.mag | the only contact from Y to the pfet stack's drain is gone (diffusion and li1 left in place): Y has no pull-up | LVS, function tt, function ss |
| met1_rail_spacing.mag | the met1 bar joining the nfet Y drains widened down to 0.06 um from the VGND rail (met1.2 asks 0.14) | Magic DRC, KLayout DRC |
