Broken answers for lab and3. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A and C exchanged: A now drives the NAND nfet at the ground end of the stack (the function is unchanged, the topology is not) | LVS |
| no_inverter_gate_pcon.mag | the only contact from the NAND output to the inverter gate is gone (poly and li1 left in place): the inverter input floats | LVS, function tt, function ss |
| li_spacing_cut.mag | the B pin widened to 0.07 um from the C pin (li.3 asks 0.17) | Magic DRC, KLayout DRC |
