Broken answers for lab xnor2. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A and B exchanged: A now drives the NAND nfet next to n2 and the OAI pfet at VPWR (the function is unchanged, the topology is not) | LVS |
| no_y_nfet_contact.mag | the only contact from Y to the nfet drain between the B and A gates is gone (diffusion and li1 left in place): the OAI pull-down no longer reaches Y | LVS, function tt, function ss |
| no_n2_pfet_contact.mag | the contact of the shared NAND pfet drain is gone (diffusion and li1 left in place): n2 is pulled down but never up | LVS, function tt, function ss |
| li_spacing_cut.mag | the Y strip widened to 0.07 um from the B pin pad (li.3 asks 0.17) | Magic DRC, KLayout DRC |
