Broken answers for lab nand3. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A and C exchanged: A now drives the nfet at the ground end of the stack (the function is unchanged, the topology is not) | LVS |
| no_output_mcon.mag | the li1-met1 via over the nfet Y drain is gone (li1 and met1 left in place): the pull-down no longer reaches Y | LVS, function tt, function ss |
| li_spacing_cut.mag | the A pin widened to 0.07 um from the B pin (li.3 asks 0.17) | Magic DRC, KLayout DRC |
