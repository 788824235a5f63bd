Broken answers for lab inv4. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.
`tclsh tests/cases/inv4/make_cases.tcl` writes them from the reference's layout source, each
damage drawn by Magic before the save (tests/cases/damaged_layout.tcl).

| file | damage | must fail |
|---|---|---|
| floating_finger.mag | the poly bar that ties the gates to the gate contact stops after the third finger: the fourth finger's gate floats (DRC clean). The function still settles, but in ngspice the floating gate rests between the rails (1.06 V in an operating point with A=0), so the fourth nfet fights the pull-up: 97.5 fJ per transition against a budget of 78.3 (tpd 197.5 ps, inside its budget) | LVS, energy and delay |
| li_spacing_cut.mag | the Y pin (first drain column) widened left to 0.07 um from the A pin (li.3 asks 0.17; Magic's core rule li.c2 0.14) | Magic DRC, KLayout DRC |
