Broken answers for lab and2. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A and B exchanged: A now drives the NAND nfet at the ground side of the stack (the function is unchanged, the topology is not) | LVS |
| no_inverter_gate_pcon.mag | the only contact from the NAND output to the inverter gates is gone (poly and li1 left in place): the inverter input floats | LVS, function tt, function ss |
| li_spacing_cut.mag | the B pin widened to 0.07 um from the NAND-output strip (li.3 asks 0.17) | Magic DRC, KLayout DRC |
| half_site_wider.mag | the reference stretched half a site (0.23 um) to the right: boundary, rails, wells, implants and hints with it; DRC, LVS and function still pass, but 3.45 um is 7.5 sites and no placer can put it on the site grid | outline |
