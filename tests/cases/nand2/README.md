Broken answers for lab nand2. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.
`tclsh tests/cases/nand2/make_cases.tcl` writes them from the reference (3 sites).

| file | damage | must fail |
|---|---|---|
| inputs_swapped.mag | pin labels A and B exchanged: A now drives the nfet at the ground side of the stack (the function is unchanged, the topology is not; each label also leaves its plan point) | LVS, pins on the plan |
| no_output_ndc.mag | the only contact from Y to the A nfet drain (x 1.12, y 0.38) is gone (diffusion and li1 left in place) | LVS, function tt, function ss |
| li_spacing_cut.mag | the A pin widened left to 0.07 um from the Y strip crossing the gap (li.3 asks 0.17) | Magic DRC, KLayout DRC |

The delay and energy budget (each within 10% of the reference's) is shown where it sits for every cell lab by make test's gates:budgets, and end to end here by gates:handout: in a hand-out of nand2 whose reference.tcl is moved, the reference answer 1.5% past its energy budget, then its tpd budget, fails the energy and delay step alone; 1.5% inside both, 100/100 (tests/gates.tcl, README: Grading).
