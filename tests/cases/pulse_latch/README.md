Broken answers for lab pulse_latch. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.
`tclsh tests/cases/pulse_latch/make_cases.tcl` rewrites them from the reference.

| file | damage | must fail |
|---|---|---|
| pgen_short.mag | the three-inverter delay chain cut to one inverter (L 0.65): DRC-clean, but P is a 55 ps runt reaching 1.0 V at tt and never reaches half VDD at ss, too short to write the latch (LVS also sees the missing devices) | pulse margin, function tt, function ss |

pgen_short.mag is far past the margin (a runt that also fails function). The margin itself (the pulse at ss at least 1.5x the narrowest write pulse, its peak above 90% of VDD) and the energy budget are shown where they sit by make test's gates:budgets (tests/gates.tcl, README: Grading): the reference pair's measured width and peak moved 1.5% under (FAIL) and over (PASS) each limit.
