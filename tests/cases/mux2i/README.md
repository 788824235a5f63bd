Broken answers for lab mux2i. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| data_inputs_swapped.mag | pin labels A0 and A1 exchanged: the mux selects the wrong input for both values of S | LVS, function tt, function ss |
| no_sb_pfet_contact.mag | the contact of the select inverter's pfet drain is gone (diffusion and li1 left in place): Sb is pulled down but never up | LVS, function tt, function ss |
| no_y_nfet_contact.mag | the only contact from Y to the nfet drain shared by both pull-down stacks is gone (diffusion and li1 left in place): Y is never pulled down | LVS, function tt, function ss |
| li_spacing_cut.mag | the Y strip widened to 0.07 um from the A1 pin pad (li.3 asks 0.17) | Magic DRC, KLayout DRC |
