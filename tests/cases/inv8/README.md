Broken answers for lab inv8. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| no_input_contact.mag | A's poly contact left out (poly bar and li1 pad still drawn): the pin reaches no gate, all eight fingers float | LVS, function tt, function ss |
| li_spacing_cut.mag | A's pad widened to 0.07 um from the first drain column (li.3 asks 0.17) | Magic DRC, KLayout DRC |
