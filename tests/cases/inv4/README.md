Broken answers for lab inv4. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| floating_finger.mag | the poly bar that ties the gates to the gate contact stops after the third finger: the fourth finger's gate floats (DRC clean). With the input driven by an inverter (energy.tcl), its delay and energy stay inside the budget (205.6 ps of 220.8, 67.7 fJ of 78.3: the floating finger neither loads the driver nor switches), so only LVS catches it | LVS |
| li_spacing_cut.mag | the first drain column widened to 0.07 um from the A strip (li.3 asks 0.17) | Magic DRC, KLayout DRC |
