Broken answers for lab mstg_dff. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.
`tclsh tests/cases/mstg_dff/make_cases.tcl` rewrites them from the reference.

| file | damage | must fail |
|---|---|---|
| extra_fingers.mag | the reference drawn 27 sites wide with two more CLK -> CKN inverters (nfet 0.52, pfet 0.78, the template's widest fingers) in parallel with the clock inverter: DRC-clean and functionally correct, but every cycle charges their gates and drains, more energy than the 10% budget allows (LVS also flags the merged widths) | energy per cycle |
| d_clk_swapped.mag | the D and CLK labels trade places | LVS, function tt |

Each limit itself (energy per cycle within 10%, the hold period of 1 us at ss) is shown where it sits by make test's gates:budgets (tests/gates.tcl, README: Grading).
