Broken answers for lab xor2. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A and B exchanged: A now drives the AOI nfet at the ground side of the series stack and the pfet next to n1 (the function is unchanged, the topology is not) | LVS |
| no_x_pfet_contact.mag | the only contact from X to the pfet drain between the B and A gates is gone (diffusion and li1 left in place): the AOI pull-up no longer reaches X | LVS, function tt, function ss |
| n1_via_cut.mag | the li1-met1 via on the NOR nfet drain is gone (li1 and met1 left in place): n1 is pulled up but never down | LVS, function tt, function ss |
| li_spacing_cut.mag | the X channel drawn on to 0.07 um from the n1 channel (li.3 asks 0.17) | Magic DRC, KLayout DRC |
