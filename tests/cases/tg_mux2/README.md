Broken answers for lab tg_mux2. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| data_swapped.mag | the A0 and A1 pin labels exchanged, layout otherwise untouched (DRC-clean): only the function check and LVS see it | LVS, function tt, function ss |
| li_spacing_cut.mag | a notch on the A0 strip 0.13 um from the X strip (li.3 asks 0.17) | Magic DRC, KLayout DRC |
