Broken answers for lab tie. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.
`tclsh tests/cases/tie/make_cases.tcl` writes it from the reference (3 sites).

| file | damage | must fail |
|---|---|---|
| no_hi_contact.mag | the pfet drain's only contact to HI (x 0.69, y 2.0) removed (diffusion and li1 left): HI floats | LVS, function tt, function ss |
