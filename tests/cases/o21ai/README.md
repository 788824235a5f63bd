Broken answers for lab o21ai. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A1 and A2 exchanged: A1 now drives the series pfet at the VPWR side of the stack (the function is unchanged, the topology is not) | LVS |
| no_y_pfet_contact.mag | the only contact from Y to the pfet drain shared by A1 and B1 is gone (diffusion and li1 left in place): Y is never pulled up | LVS, function tt, function ss |
| y_via_cut.mag | the li1-met1 via on Y's nfet contact is gone (li1 and met1 left in place): the pin keeps the pull-down only and never rises | LVS, function tt, function ss |
| li_spacing_cut.mag | the A1 pin widened to 0.07 um from the B1 pin (li.3 asks 0.17) | Magic DRC, KLayout DRC |
