Broken answers for lab tspc_dff. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.
`tclsh tests/cases/tspc_dff/make_cases.tcl` rewrites them from the reference.

| file | damage | must fail |
|---|---|---|
| y_precharge_floating.mag | the contact from the precharge pfet's drain to the Y strap is gone (diffusion and li1 left in place): that drain floats, Y is never precharged; DRC-clean | LVS, function tt |
| extra_fingers.mag | the reference drawn 15 sites wide with an extra row of three nfet and three pfet fingers on CLK, sources and drains on the rails: DRC-clean and functionally correct, but the clock's extra gate charge costs more energy per cycle than the 10% budget allows (LVS also flags the devices) | energy per cycle |
| d_clk_swapped.mag | the D and CLK labels trade places | function tt |

The answers above are far from the limits (extra_fingers.mag: 1.19x its energy budget). Each limit itself (energy per cycle at 0% and 50% within 10% of the reference's, the hold period of 1 us at ss) is shown where it sits by make test's gates:budgets (tests/gates.tcl, README: Grading): the reference's measured figures against the budget moved 1.5% past (FAIL) and inside (PASS), the hold margin one step of its sweep either side.
