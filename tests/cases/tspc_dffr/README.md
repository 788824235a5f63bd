Broken answers for lab tspc_dffr. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.
`tclsh tests/cases/tspc_dffr/make_cases.tcl` rewrites them from the reference.

| file | damage | must fail |
|---|---|---|
| x_pullup_floating.mag | the contact from X's pull-up drain (P1 and PR1, pfet row at x 2.84) to the X strap is gone (diffusion and li1 left in place): that drain floats, X never rises, so Y is never discharged and Q sticks at 1; DRC-clean | LVS, function tt |
| reset_d_swapped.mag | the RESET_B and D labels trade places | function tt |
| reset_pr2_cut.mag | RESET_B disconnected from QB's pull-up PR2: the poly bar from the RESET_B column to PR2's gate is cut (x 1.80 .. 2.20), PR2's gate floats; DRC-clean. A clear while CLK is high still works (stage 1 and 2 clear QB); the clear while CLK is low does not | LVS, function tt |
| extra_fingers.mag | the reference drawn 15 sites wide with an extra row of three nfet and three pfet fingers on CLK, sources and drains on the rails: DRC-clean and functionally correct at tt and ss, but the clock's extra gate charge costs more energy per cycle than the 10% budget allows (LVS also flags the devices: the schematic has no such fingers; the outline check flags 15 sites against the plan's 10) | energy per cycle |

Each limit itself (energy per cycle within 10%, the hold period of 1 us at ss) is shown where it sits by make test's gates:budgets (tests/gates.tcl, README: Grading).
