Broken answers for lab ha. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A and B exchanged: A now drives the NAND nfet next to n2 and the OAI pfet at VPWR (both functions are unchanged, the topology is not) | LVS |
| outputs_swapped.mag | pin labels SUM and COUT exchanged (the layout is right, its labels are not) | LVS, function tt, function ss |
| no_cout_gate_pcon.mag | the only contact from n2 to the COUT inverter's gate is gone (poly and li1 left in place): the gate floats | LVS, function tt, function ss |
| li_spacing_cut.mag | the n2 channel drawn on to 0.07 um from the COUT strip (li.3 asks 0.17) | Magic DRC, KLayout DRC |
