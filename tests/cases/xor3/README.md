Broken answers for lab xor3. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| p_via_cut.mag | the mcon of the only via from P's metal1 track to the stage-2 data strap (x 5.64, y 1.775) is gone (its li1 and metal1 left in place): the inner node P is cut in two, stage 2 and the P inverter float | LVS, function tt, function ss |
| li_spacing_cut.mag | the X strap widened to 0.07 um from the stage-2 select contact strip (li.3 asks 0.17) | Magic DRC, KLayout DRC |
