Broken answers for lab fa_tg. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| pins_a_cin_swapped.mag | the A and CIN pin labels swapped. The function is symmetric in A and CIN (a full adder), so only LVS can see it: A drives invA and the XOR's select, CIN the invC and the TG data ends | LVS |
| x_node_cut.mag | the only mcon from the XOR output (X) to its met1 track is gone: invX, the SUM and COUT selects float | LVS, function tt, function ss |
| li_spacing_cut.mag | a li1 tab on the COUT strip reaches 0.07 um from the COUT mux's A strip (li.3 asks 0.17) | Magic DRC, KLayout DRC |
