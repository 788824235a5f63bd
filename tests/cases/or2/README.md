Broken answers for lab or2. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| no_inner_mcon.mag | the only mcon from the NOR output (inner node) to the met1 strap feeding the output inverter's gate is gone (li1 and met1 left in place): the inner node is cut and the inverter's gate floats | LVS, function tt, function ss |
| poly_spacing_cut.mag | the B poly bar widened to 0.07 um from the right A column's poly (poly.2 asks 0.21) | Magic DRC, KLayout DRC |
